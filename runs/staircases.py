import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
HERE = ROOT / "runs"
IQ_DECK = ROOT / "benches" / "iq.sp"
EDGE_US = 0.02

# HAND-OVER BANDS
# Levels in 10 mV stairs, up through the band and back down. The P band follows VDD. The first
# stair lies one step below the band: the buffer leaves its operating point there, so every
# stair of the band is reached by a 10 mV step.
STAIR_US = 6
STEP_MV = 10
N_BAND = (400, 1000)  # mV
P_BAND = (1400, 600)  # mV below VDD, lowest level first


def n_band_mv():
    low, high = N_BAND
    return list(range(low, high + 1, STEP_MV))


def p_band_mv():
    # millivolts below VDD, from the lowest level up
    far, near = P_BAND
    return list(range(far, near - 1, -STEP_MV))


def up_and_down(levels):
    return levels + levels[-2::-1]


def with_lead_in(levels):
    return [levels[0] - (levels[1] - levels[0])] + levels


def n_band_levels(vdd):
    return [value / 1000 for value in with_lead_in(up_and_down(n_band_mv()))]


def p_band_levels(vdd):
    return [round(vdd - value / 1000, 6) for value in with_lead_in(up_and_down(p_band_mv()))]


BAND_DECK = """{name}
* written by runs/staircases.py
.include netlist/wisp_column.sp
.include benches/dac_tap.sp
.include benches/iref_source.sp
.param iref=1u

* SUPPLY AND REFERENCE
vdd vdd 0 {{vdd}}
xiref vdd iref iref_source

* DAC STAIRCASE
* {about}
vdac dac 0 pwl(0 {first}
{steps})
xtap dac vin 0 dac_tap

* BUFFER AND COLUMN
xdut vdd 0 iref vin vout vdd wisp_column
cload vout 0 30p

.options method=gear reltol=1e-4

.control
save v(dac) v(vout)
tran 10n {stop:g}u 0 20n
set wr_singlescale
set wr_vecnames
wrdata {name}.txt v(dac) v(vout)
.endc
.end
"""


def pwl_steps(levels, stair_us):
    return "\n".join(f"+ {k * stair_us:g}u {before} {k * stair_us + EDGE_US:g}u {after}"
                     for k, (before, after) in enumerate(zip(levels, levels[1:]), 1))


def band_deck(name, levels, about):
    return BAND_DECK.format(name=name, about=about, first=levels[0], steps=pwl_steps(levels, STAIR_US),
                            stop=len(levels) * STAIR_US)


def band_decks():
    n_levels = [f"{value / 1000:.2f}" for value in with_lead_in(up_and_down(n_band_mv()))]
    p_levels = [f"{{vdd-{value / 1000:.2f}}}" for value in with_lead_in(up_and_down(p_band_mv()))]
    low, high = N_BAND
    far, near = P_BAND
    return {
        "bands_n": band_deck("bands_n", n_levels,
                             f"{low / 1000:.2f} V to {high / 1000:.2f} V and back in {STEP_MV} mV stairs "
                             f"of {STAIR_US} us, after one stair at {(low - STEP_MV) / 1000:.2f} V"),
        "bands_p": band_deck("bands_p", p_levels,
                             f"VDD - {far / 1000:.2f} V to VDD - {near / 1000:.2f} V and back in {STEP_MV} mV "
                             f"stairs of {STAIR_US} us, after one stair at VDD - {(far + STEP_MV) / 1000:.2f} V"),
    }


# BRANCH CURRENTS OVER THE IQ STAIRCASE
# Device currents by name, schematic only. Every device is one instance of the kit's subcircuit,
# whose PSP model reports ids positive in normal conduction for both polarities.
DEVICES = {
    "m1": "xbias.xm1", "m2": "xbias.xm2", "m3": "xbias.xm3",
    "m4": "xbias.xm4", "m4d": "xbias.xm4d", "m4p": "xbias.xm4p", "m4n": "xbias.xm4n",
    "m5": "xpair.xm5", "m10": "xpair.xm10", "m10s": "xpair.xm10s",
    "m11": "xsum.xm11", "m12a": "xsum.xm12a", "m12b": "xsum.xm12b",
    "m19": "xsum.xm19", "m20a": "xsum.xm20a", "m20b": "xsum.xm20b",
    "c1": "xsum.xc1", "c2": "xsum.xc2", "c3": "xsum.xc3",
    "m21": "xout.xm21", "m22": "xout.xm22", "m23": "xout.xm23", "m24": "xout.xm24",
}
PMOS = {"m3", "m4d", "m4p", "m10", "m10s", "m11", "m12a", "m12b", "m21", "m23"}


def device_vector(name):
    kind = "pmos" if name in PMOS else "nmos"
    return f"@n.xdut.{DEVICES[name]}.nsg13_hv_{kind}[ids]"


def iq_stimulus(text):
    # the iq deck's DAC staircase and its transient line, taken as written
    stimulus = re.search(r"^\* DAC STAIRCASE\n.*?^xtap .*?\n", text, flags=re.MULTILINE | re.DOTALL)
    tran = re.search(r"^tran .*$", text, flags=re.MULTILINE)
    if stimulus is None or tran is None:
        raise SystemExit(f"{IQ_DECK.relative_to(ROOT)}: no DAC staircase or tran line")
    return stimulus[0], tran[0]


def branch_deck():
    stimulus, tran = iq_stimulus(IQ_DECK.read_text())
    columns = [f"{name}_ids" for name in DEVICES]
    saves = "\n".join(f"save {device_vector(name)}" for name in DEVICES)
    lets = "\n".join(f"let {name}_ids = {device_vector(name)}" for name in DEVICES)
    return f"""branch_current
* written by runs/staircases.py from the stimulus of benches/iq.sp
.include netlist/wisp_column.sp
.include benches/dac_tap.sp
.include benches/iref_source.sp
.param iref=1u

* SUPPLY AND REFERENCE
vdd vdd 0 {{vdd}}
xiref vdd iref iref_source

{stimulus}
* BUFFER AND COLUMN
xdut vdd 0 iref vin vout vdd wisp_column
cload vout 0 600p

.options method=gear reltol=1e-4

.control
* PROBES
* device values exist by name in the schematic only
save v(dac) i(vdd)
{saves}
{tran}

* SHORT NAMES
{lets}

set wr_singlescale
set wr_vecnames
wrdata branch_current.txt v(dac) i(vdd) {' '.join(columns)}
.endc
.end
"""


def decks():
    return {**band_decks(), "branch_current": branch_deck()}


if __name__ == "__main__":
    for name, text in decks().items():
        (HERE / f"{name}.sp").write_text(text)
