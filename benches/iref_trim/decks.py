#!/usr/bin/env python3
"""Writes the decks of benches/iref_trim: each runs the trim search at 27 C and 1.2 V on its
own process, resistors and mismatch sample, then measures at the corner's temperature and supply."""
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
# the target of the iref_trim recipe
TARGET = "1.95e-6"

# vcode holds the code as a voltage, and each pin is bit k of it at VDD's level
TRIM_SOURCES = "vcode code 0 0\n" + "\n".join(
    f"btrim{bit} trim{bit} 0 v = v(vdd) * (floor((v(code) + 0.5) / {2 ** bit}) - 2 * floor((v(code) + 0.5) / {2 ** (bit + 1)}))"
    for bit in range(6)
)

LOAD = """vload iout load 0
xload load load 0 0 sg13_lv_nmos w=2u l=1u ng=1"""

APPLY = "alter vcode dc=$code"

GUARD = """if i(vload) < 0.4e-6
  echo "trim: IOUT is $&i(vload) A at code $code, the zero-current state"
  quit 1
end"""


def indent(text, depth):
    return "\n".join("  " * depth + line if line else line for line in text.splitlines())


def search(enable=True):
    """The trim search. With `enable` the deck's EN comes from the source ven, whose dc value is
    raised for the search and put back after it, like VDD's; otherwise EN is tied to VDD."""
    save_en = "let en_dc = @ven[dc]\nset en_dc = \"$&en_dc\"\nalter ven dc=1.2\n" if enable else ""
    restore_en = "\nalter ven dc=$en_dc" if enable else ""
    return f"""* trim search at 27 C and 1.2 V; the bits fall from the most significant,
* which leaves the greatest code at or below the target, so the code above
* it is tried too and the nearer of the two is kept
* a source with a dc value starts a transient from that value, so the
* sources keep none of their own and get one for the search alone
let vdd_dc = @vdd[dc]
set vdd_dc = "$&vdd_dc"
set temp_corner = "$temp"
option temp=27
alter vdd dc=1.2
{save_en}set code = 0
foreach weight 32 16 8 4 2 1
  let trial = $code + $weight
  set code = "$&trial"
{indent(APPLY, 1)}
  op
{indent(GUARD, 1)}
  if i(vload) > {TARGET}
    let trial = $code - $weight
    set code = "$&trial"
  else
    let kept = i(vload)
    set below = "$&kept"
  end
end
if $code = 0
{indent(APPLY, 1)}
  op
{indent(GUARD, 1)}
  let kept = i(vload)
  set below = "$&kept"
end
if $code < 63
  let trial = $code + 1
  set code = "$&trial"
{indent(APPLY, 1)}
  op
{indent(GUARD, 1)}
  if abs(i(vload) - {TARGET}) >= abs({TARGET} - $below)
    let trial = $code - 1
    set code = "$&trial"
  end
end
{APPLY}
echo code = $code
echo $code > code.txt

* the corner's own temperature and supply
option temp=$temp_corner
alter vdd dc=$vdd_dc{restore_en}"""


# with the default abstol of 1 pA the step of a transient collapsed while EN
# held the loop off, and 10 pA is three decades under every figure
TRANSIENT = " abstol=1e-11"


def deck(title, netlist, control, output="iout", options=""):
    return f"""iref_trim {title}, written by benches/iref_trim/decks.py

xdut vdd 0 en {output} trim0 trim1 trim2 trim3 trim4 trim5 iref_trim
{netlist}
{TRIM_SOURCES}

* each operating point of the search started from nothing and went through
* gmin stepping; a start near the running state cuts an op to a third
.nodeset v(xdut.pg)={{vdd-0.35}} v(xdut.nd)=0.8 v(xdut.nx)=0.45
.option method=gear{options}
.control
set num_threads=1
{control}
.endc
.end
"""


DC = deck(
    "dc: trim search, then the operating point at the corner",
    f"""vdd vdd 0 {{vdd}}
ven en vdd 0
{LOAD}""",
    f"""{search(enable=False)}

* the loop's only other state with EN high is the zero-current one, which
* the guard refuses, so the operating point needs no enable transient
op
{GUARD}
let iout_ua = i(vload) * 1e6
let isupply_ua = -i(vdd) * 1e6
echo iout_ua = $&iout_ua
echo isupply_ua = $&isupply_ua""",
)

TRIMSWEEP = deck(
    "trimsweep: IOUT at every code",
    f"""vdd vdd 0 {{vdd}}
ven en vdd 0
{LOAD}""",
    f"""dc vcode 0 63 1
let iout_ua = i(vload) * 1e6
if vecmin(iout_ua) < 0.4
  echo "trimsweep: IOUT falls to $&vecmin(iout_ua) uA, the zero-current state"
  quit 1
end
wrdata trimsweep.txt iout_ua""",
)

LINE = deck(
    "line: output current over the supply range at the trimmed code",
    f"""vdd vdd 0 {{vdd}}
ven en vdd 0
{LOAD}""",
    f"""{search(enable=False)}

dc vdd 1.08 1.32 0.01
let iout = i(vload)
meas dc iout_min min iout
meas dc iout_max max iout
meas dc iout_nom find iout at=1.2
if iout_nom < 1e-9
  echo "line: no output current at 1.2 V"
  quit 1
end
let change_pct = 100 * (iout_max - iout_min) / iout_nom
echo change_pct = $&change_pct""",
)

TEMP = deck(
    "temp: output current from -40 to 125 C at the code found at 27 C",
    f"""vdd vdd 0 {{vdd}}
ven en vdd 0
{LOAD}""",
    f"""{search(enable=False)}

* a point on the zero-current state would read as a large tc_ppm
dc temp -40 125 5
let iout = i(vload)
meas dc iout_min min iout
meas dc iout_max max iout
meas dc iout_27 find iout at=27
if iout_min < 0.1u
  echo "temp: IOUT falls to $&iout_min A in the sweep, the zero-current state"
  quit 1
end
let tc_ppm = 1e6 * (iout_max - iout_min) / (iout_27 * 165)
echo tc_ppm = $&tc_ppm""",
)

WAKE = deck(
    "wake: power-up with EN low, enable, disable, enable again, at the trimmed code",
    f"""vdd vdd 0 pwl(0 0 10u {{vdd}})
* EN crosses half of VDD at 31, 46 and 67 us
ven en 0 pwl(0 0 30.995u 0 31.005u {{vdd}} 45.995u {{vdd}} 46.005u 0 66.995u 0 67.005u {{vdd}})
{LOAD}
cbias iout 0 {{cbias}}""",
    f"""{search()}

* the final value is the mean IOUT over the last 2 us of the 20 us window, and
* IOUT must stay within 2% of it over that stretch to count as settled; a
* final value under 0.5 uA is a loop held at zero, and either case prints
* the window length
tran 50n 87u

* off currents
meas tran isupply_powerup find i(vdd) at=30u
meas tran isupply_disabled find i(vdd) at=66u
let off_powerup = -isupply_powerup * 1e6
let off_disabled = -isupply_disabled * 1e6
let off_worst = off_powerup
if off_disabled > off_powerup
  let off_worst = off_disabled
end

* settling after the last edge
meas tran vdd_end find v(vdd) at=87u
let en_half = v(en) - vdd_end / 2
meas tran t_edge when en_half=0 rise=last
meas tran iout_final avg i(vload) from=85u to=87u
let window = 87e-6 - t_edge
let t_settle = window
if iout_final > 0.5e-6
  let deviation = abs(i(vload) - iout_final) / iout_final
  let outside = (deviation gt 0.02) * (time ge t_edge)
  let last = vecmax(outside * vector(length(time)))
  if outside[last] = 0
    let t_settle = 0
  else
    let t_out = time[last]
    if t_out < 85e-6
      let t_in = time[last + 1]
      let crossing = t_out + (t_in - t_out) * (deviation[last] - 0.02) / (deviation[last] - deviation[last + 1])
      let t_settle = crossing - t_edge
    end
  end
end

let iout_final_ua = iout_final * 1e6
let t_settle_us = t_settle * 1e6
echo isupply_powerup_ua = $&off_powerup
echo isupply_disabled_ua = $&off_disabled
echo isupply_off_ua = $&off_worst
echo iout_final_ua = $&iout_final_ua
echo t_settle_us = $&t_settle_us""",
    options=TRANSIENT,
)

RAMP = deck(
    "ramp: VDD and EN rise together from 0 V over tramp, at the trimmed code",
    f"""vdd vdd 0 pwl(0 0 {{tramp}} {{vdd}})
ven en 0 pwl(0 0 {{tramp}} {{vdd}})
{LOAD}

.csparam ramp_end={{tramp}}
.tran {{max(tramp,20u)/250}} {{tramp+20u}}""",
    f"""{search()}

* t_start_us runs to the first point where IOUT reaches 90% of iout_end_ua,
* and an output that ends under 0.1 uA has not started, so t_start_us is
* then the whole run
run
let iout = i(vload)
let last = length(time) - 1
let run_end = time[last]
let iout_end = iout[last]
let t_start = run_end
if iout_end ge 0.1u
  let late = time + run_end * (iout lt 0.9 * iout_end)
  let t_start = vecmin(late)
end

let iout_end_ua = iout_end * 1e6
let t_start_us = t_start * 1e6
echo iout_end_ua = $&iout_end_ua
echo t_start_us = $&t_start_us""",
    options=TRANSIENT,
)

KICK = deck(
    "kick: 200 ns hold of the loop in its zero-current state, then release, at the trimmed code",
    f"""vdd vdd 0 {{vdd}}
ven en 0 pwl(0 0 1u 0 1.01u {{vdd}})
* the load current lags the pin by the discharge of cbias, so the figures
* are read at the pin through vsense
vsense pin iout 0
vload iout load 0
xload load load 0 0 sg13_lv_nmos w=2u l=1u ng=1
cbias iout 0 {{cbias}}

* hold switches on the inner nets
vkick kick 0 pwl(0 0 20u 0 20.001u 1 20.2u 1 20.201u 0)
spg xdut.pg vdd kick 0 swkick
snd xdut.nd 0 kick 0 swkick
snx xdut.nx 0 kick 0 swkick
.model swkick sw vt=0.5 vh=0 ron=10 roff=1e12""",
    f"""{search()}

tran 50n 40.2u
meas tran iout_before find i(vsense) at=20u
meas tran iout_pulse find i(vsense) at=20.2u
meas tran iout_after find i(vsense) at=40.2u

* a net that the cell lacks becomes a bare top-level node, which rests at
* the level of its switch, so the hold would reach nothing
meas tran vdd_before find v(vdd) at=20u
meas tran pg_before find v(xdut.pg) at=20u
meas tran nd_before find v(xdut.nd) at=20u
meas tran nx_before find v(xdut.nx) at=20u
let pg_rest = vdd_before - pg_before
if iout_before > 0.5e-6
  if pg_rest < 0.01 or nd_before < 0.01 or nx_before < 0.01
    echo "kick: xdut.pg, xdut.nd or xdut.nx rests at its hold level in a running cell, so it is not a net of the cell"
    quit 1
  end
end

let iout_before_ua = iout_before * 1e6
let iout_end_of_pulse_ua = iout_pulse * 1e6
let iout_after_ua = iout_after * 1e6
echo iout_before_ua = $&iout_before_ua
echo iout_end_of_pulse_ua = $&iout_end_of_pulse_ua
echo iout_after_ua = $&iout_after_ua""",
    output="pin",
    options=TRANSIENT,
)

DECKS = {
    "dc.sp": DC,
    "trimsweep.sp": TRIMSWEEP,
    "line.sp": LINE,
    "temp.sp": TEMP,
    "wake.sp": WAKE,
    "ramp.sp": RAMP,
    "kick.sp": KICK,
}


def main(argv):
    out = Path(argv[1]) if len(argv) > 1 else HERE
    out.mkdir(parents=True, exist_ok=True)
    for name, text in DECKS.items():
        (out / name).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
