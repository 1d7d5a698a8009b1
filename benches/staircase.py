from pathlib import Path

HERE = Path(__file__).resolve().parent
EDGE_US = 0.02

HEAD = """.include netlist/wisp_column.sp
.include benches/dac_tap.sp
.include benches/iref_source.sp
.param iref=1u

* SUPPLY AND REFERENCE
vdd vdd 0 {{vdd}}
xiref vdd iref iref_source

* DAC STAIRCASE
{comment}vdac dac 0 pwl(0 {first}
{steps})
xtap dac vin 0 dac_tap

* BUFFER AND COLUMN
xdut vdd 0 iref vin vout vdd wisp_column
cload vout 0 {load}

.options method=gear reltol=1e-4

.control
save {saved}
tran 10n {stop:g}u 0 {maximum_step}
set wr_singlescale
set wr_vecnames
wrdata {name}.txt {saved}
.endc
.end
"""


def deck(name, levels, stair_us, load, saved, maximum_step, comment=""):
    steps = "\n".join(f"+ {k * stair_us:g}u {before} {k * stair_us + EDGE_US:g}u {after}"
                      for k, (before, after) in enumerate(zip(levels, levels[1:]), 1))
    text = HEAD.format(comment=comment, first=levels[0], steps=steps, load=load, saved=saved,
                       stop=len(levels) * stair_us, maximum_step=maximum_step, name=name)
    (HERE / f"{name}.sp").write_text(f"{name}\n* written by benches/staircase.py\n" + text)


# 0 V to VDD and back in 0.1 V steps; the steps above VDD at the lower supplies repeat VDD
up = [f"{k / 10:.1f}" if k < 30 else f"{{min({k / 10:.1f}, vdd)}}" for k in range(37)]
deck("iq", up + up[-2::-1], 8, "600p", "v(dac) i(vdd)", "50n",
     "* 0 V to VDD and back in 0.1 V steps of 8 us, held at VDD past the top step\n")

# 0.05 V to VDD - 0.05 V and back in 16 steps each way
up = [f"{{0.05+{k}*(vdd-0.1)/16}}" for k in range(17)]
deck("track", up + up[-2::-1], 6, "30p", "v(dac) v(vout)", "20n")
