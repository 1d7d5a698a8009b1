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


# LARGE STEPS ONTO THE HAND-OVER BANDS
# Each level of a band is reached once from 0.1 V and once from VDD - 0.1 V, and held 30 us.
# A deck holds KICK_LEVELS levels from its parameter up in KICK_STEP_MV steps, so the bands run
# as chunks in parallel: far (V below VDD) for the P band, low (V) for the N band. The bands are
# where the pair's share of its tail current falls from 90 % to 10 %, over every crossing of
# supply and temperature with tt, ss and ff devices (exploratory dc sweeps of the closed loop on the
# schematic, not kept in runs/): the P pair hands over between VDD - 1.025 V and VDD - 0.605 V, the
# N pair between 0.33 V and 0.815 V.
KICK_STEP_MV = 5
KICK_LEVELS = 10
KICK_LAUNCH_US = 5
KICK_HOLD_US = 30
KICK_LAUNCH = ("0.1", "{vdd-0.1}")
KICK_P_BAND = (1045, 600)  # mV below VDD, lowest level first
KICK_N_BAND = (330, 825)  # mV


def kick_chunks(band):
    # the parameter of each deck run, in V: far for band p, low for band n
    if band == "p":
        far, near = KICK_P_BAND
        starts = range(far, near - 1, -KICK_STEP_MV * KICK_LEVELS)
    else:
        low, high = KICK_N_BAND
        starts = range(low, high + 1, KICK_STEP_MV * KICK_LEVELS)
    return [start / 1000 for start in starts]


def kick_levels(band, start, vdd):
    # the levels of one deck run, in V
    base = start if band == "n" else vdd - start
    return [round(base + k * KICK_STEP_MV / 1000, 6) for k in range(KICK_LEVELS)]


KICK_DECK = """{name}
* written by runs/staircases.py
.include netlist/wisp_column.sp
.include benches/dac_tap.sp
.param iref=1u
.param {param}={default}

* SUPPLY AND REFERENCE
* IREF from a current source alone. The 30 pF cycle at the P hand-over was first reached this
* way; with benches/iref_source.sp on the pin the same steps happened to rest.
vdd vdd 0 {{vdd}}
iref vdd iref {{iref}}

* DAC STEPS
* {about}
vdac dac 0 pwl(0 {first}
{steps})
xtap dac vin 0 dac_tap

* BUFFER AND COLUMN
xdut vdd 0 iref vin vout vdd wisp_column
cload vout 0 30p

* A maximum step of 1 ns resolves a cycle of 6 MHz with about 170 points a period; coarser steps
* can damp such a cycle numerically.
.options method=trap

.control
save v(dac) v(vout)
tran 1n {stop:g}u 0 1n
set wr_singlescale
set wr_vecnames
wrdata {name}.txt v(dac) v(vout)
.endc
.end
"""


def kick_deck(name, param, default, level, about):
    launch_low, launch_high = KICK_LAUNCH
    points, now = [], KICK_LAUNCH_US
    previous = launch_low
    for k in range(KICK_LEVELS):
        for launch in (launch_low, launch_high):
            if launch != previous:
                points.append(f"+ {now:g}u {previous} {now + EDGE_US:g}u {launch}")
                now += KICK_LAUNCH_US
            points.append(f"+ {now:g}u {launch} {now + EDGE_US:g}u {level(k)}")
            now += KICK_HOLD_US
            previous = level(k)
    return KICK_DECK.format(name=name, param=param, default=default, about=about, first=launch_low,
                            steps="\n".join(points), stop=now)


def kick_decks():
    far, near = KICK_P_BAND
    low, high = KICK_N_BAND
    span = KICK_STEP_MV * (KICK_LEVELS - 1) / 1000
    step = KICK_STEP_MV / 1000
    about = (f"{KICK_LEVELS} levels in {KICK_STEP_MV} mV, each from 0.1 V and then from VDD - 0.1 V: "
             f"{KICK_LAUNCH_US} us at the launch level, {KICK_HOLD_US} us at the level")
    return {
        "kicks_p": kick_deck("kicks_p", "far", kick_chunks("p")[0], lambda k: f"{{vdd-far+{k * step:.3f}}}",
                             f"VDD - far up to VDD - far + {span:.3f} V, {about}; the band runs from "
                             f"VDD - {far / 1000:.3f} V to VDD - {near / 1000:.3f} V"),
        "kicks_n": kick_deck("kicks_n", "low", kick_chunks("n")[0], lambda k: f"{{low+{k * step:.3f}}}",
                             f"low up to low + {span:.3f} V, {about}; the band runs from "
                             f"{low / 1000:.3f} V to {high / 1000:.3f} V"),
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


def check_fresh(program, written):
    # the committed decks must be what this file writes
    stale = [name for name, text in written.items() if (HERE / f"{name}.sp").read_text() != text]
    if stale:
        raise SystemExit(f"{program}: {', '.join(f'runs/{name}.sp' for name in stale)} differ from what "
                         "runs/staircases.py writes; run make decks")


def decks():
    return {**band_decks(), **kick_decks(), "branch_current": branch_deck()}


if __name__ == "__main__":
    for name, text in decks().items():
        (HERE / f"{name}.sp").write_text(text)
