import os
import re
import resource
import subprocess
import sys
from pathlib import Path

from . import ngspice

# DM loops: Middlebrook's double injection at the OTA's output pins, T = (Tv*Ti - 1)/(Tv + Ti + 2).
# CM loops: a 0 V source with ac 1 in series with the gate of the CMFB amplifier's vcms input,
# T = -v(vcms)/v(gate). The plain-deck way, T = H/(1 - H) with H = v(vcms)/v(vcm) from ac on the
# reference, needs an error amplifier whose two inputs act alike; this one's do not (its pair is
# degenerated and unbalanced by the CM error), and H/(1 - H) misses by tens of degrees.
# A0 and GBW: the OTA's open-loop gain with its load, A ZL/(ZL + Zo), where the two injection runs
# give A and Zo from v(x) = A v(g) - Zo i(out) and ZL = v(o)/i(load); GBW = A0 x f-3dB.
SURROUNDING = ["fb1", "chop_out", "lpf", "fb2", "ota2"]
LOOPS = ["ota1", "ota2_hi", "ota2_lo", "cm1", "cm2_hi", "cm2_lo"]
MODES = ["normal", "settle"]

DECK = """\
* stage: 1 OTA1, 2 OTA2; kind: 1 voltage injection, 2 current injection, 3 CM injection
.param settle=0 rhi=1 stage=1 kind=1
.param vinj1={0.5*(kind==1)*(stage==1)} iinj1={0.5*(kind==2)*(stage==1)} cinj1={(kind==3)*(stage==1)}
.param vinj2={0.5*(kind==1)*(stage==2)} iinj2={0.5*(kind==2)*(stage==2)} cinj2={(kind==3)*(stage==2)}

* SUPPLY AND CHOPPERS HELD IN PHASE 1
vsup vdd 0 {vdd}
vgnd vss 0 0
vph1 ph1 0 {vdd}
vph1b ph1b 0 0
vph2 ph2 0 0
vph2b ph2b 0 {vdd}
vsettle1 settle1 0 {settle*vdd}
vsettle2 settle2 0 {settle*vdd}
vrng rng 0 {rhi*vdd}

* IDEAL BIAS
iib1 ib1 vss 5u
iib2 ib2 vss 2u
vcm1 vcm1 0 {vdd*5/12}
vcm2 vcm2 0 {vdd*4/12}
* PR gate from a replica, body at vdd as in fb1
xmpr vpr1 vpr1 vcm1 vdd sg13_lv_pmos w=2u l=0.5u ng=1 m=1
ipr vpr1 vss 10n

* ELECTRODES
vel el 0 {vdd/2}
rep el inp 10meg
rsp el ep 10k
cep ep inp 1.7n
ren el inn 10meg
rsn el en 10k
cen en inn 1.7n

* STAGE 1, LOOP BROKEN AT THE CORE'S OUTPUT PINS
xcore vdd vss inp inn ph1 ph1b ph2 ph2b chp chn g1p g1n a1p a1n ib1 vcm1 core
va1p a1p x1p 0
va1n a1n x1n 0
ii1p 0 x1p dc 0 ac {iinj1}
ii1n 0 x1n dc 0 ac {iinj1} 180
vi1p o1p x1p dc 0 ac {vinj1}
vi1n o1n x1n dc 0 ac {vinj1} 180
xfb1 chp chn g1p g1n o1p o1n settle1 vpr1 vdd vss vcm1 fb1

* LOAD OF STAGE 1
xdemod vdd vss o1p o1n dp dn ph1 ph1b ph2 ph2b chop_out
xlpf dp dn lp ln vss lpf

* STAGE 2 WITH ITS OWN BIAS, LOOP BROKEN AT THE OTA'S OUTPUT PINS
xfb2 lp ln g2p g2n o2p o2n settle2 rng vdd vss fb2
xota2 vdd vss g2p g2n a2p a2n ib2 vcm2 ota2
va2p a2p x2p 0
va2n a2n x2n 0
ii2p 0 x2p dc 0 ac {iinj2}
ii2n 0 x2n dc 0 ac {iinj2} 180
vi2p o2p x2p dc 0 ac {vinj2}
vi2n o2n x2n dc 0 ac {vinj2} 180
cl2p o2p vss 2p
cl2n o2n vss 2p

.control
* loop: 1 OTA1, 2 OTA2 high range, 3 OTA2 low range, 4 CM1, 5 CM2 high range, 6 CM2 low range
foreach k 1 2 3 4 5 6
  set stage = 2
  set ota = xota2
  set rhi = 1
  set cm = 0
  if $k = 1
    set loop = ota1
    set stage = 1
    set ota = xcore
  end
  if $k = 2
    set loop = ota2_hi
  end
  if $k = 3
    set loop = ota2_lo
    set rhi = 0
  end
  if $k = 4
    set loop = cm1
    set stage = 1
    set ota = xcore
    set cm = 1
  end
  if $k = 5
    set loop = cm2_hi
    set cm = 1
  end
  if $k = 6
    set loop = cm2_lo
    set rhi = 0
    set cm = 1
  end
  alterparam stage=$stage
  alterparam rhi=$rhi
  foreach settle 0 1
    set mode = normal
    if $settle = 1
      set mode = settle
    end
    alterparam settle=$settle
    if $cm = 1
      alterparam kind=3
      reset
      ac dec 40 1 10g
      let t = -v({$ota}.vcms)/v({$ota}.vcms_gate)
    else
      alterparam kind=1
      reset
      ac dec 40 1 10g
      let tv = -(v(x{$stage}p) - v(x{$stage}n))/(v(o{$stage}p) - v(o{$stage}n))
      set vplot = $curplot
      alterparam kind=2
      reset
      ac dec 40 1 10g
      let ti = (i(va{$stage}p) - i(va{$stage}n))/(i(vi{$stage}p) - i(vi{$stage}n))
      let t = ({$vplot}.tv*ti - 1)/({$vplot}.tv + ti + 2)
    end
    let tmag = mag(t)
    let tph = 180/pi*cph(t)
    let {$loop}_{$mode}_t0_db = db(t[0])
    let {$loop}_{$mode}_t0_deg = tph[0]
    print {$loop}_{$mode}_t0_db {$loop}_{$mode}_t0_deg
    meas ac {$loop}_{$mode}_fc_hz when tmag=1 fall=1
    meas ac {$loop}_{$mode}_last_hz when tmag=1 fall=last
    let fc = {$loop}_{$mode}_fc_hz
    let flast = {$loop}_{$mode}_last_hz
    meas ac {$loop}_{$mode}_phase find tph at=$&fc
    meas ac {$loop}_{$mode}_last_phase find tph at=$&flast
    let above = tmag gt 1
    let points = length(above)
    let {$loop}_{$mode}_crossings = mean(abs(above[1,points-1] - above[0,points-2]))*(points - 1)
    print {$loop}_{$mode}_crossings
    if $k < 3 and $settle = 0
      let vx1 = {$vplot}.v(x{$stage}p) - {$vplot}.v(x{$stage}n)
      let vg1 = {$vplot}.v(g{$stage}p) - {$vplot}.v(g{$stage}n)
      let io1 = {$vplot}.i(va{$stage}p) - {$vplot}.i(va{$stage}n)
      let vx2 = v(x{$stage}p) - v(x{$stage}n)
      let vg2 = v(g{$stage}p) - v(g{$stage}n)
      let io2 = i(va{$stage}p) - i(va{$stage}n)
      let gain = (vx1*io2 - vx2*io1)/(vg1*io2 - vg2*io1)
      let zout = (gain*vg1 - vx1)/io1
      let zload = -vx2/(i(vi{$stage}p) - i(vi{$stage}n))
      let adb = db(gain*zload/(zload + zout))
      let ota{$stage}_a0_db = adb[0]
      let a3db = adb[0] - 3.0103
      meas ac ota{$stage}_f3db_hz when adb=$&a3db fall=1
      meas ac ota{$stage}_unity_hz when adb=0 fall=1
      print ota{$stage}_a0_db
    end
  end
end
echo done
.endc
"""

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def fail(message):
    print(f"pm: {message}", file=sys.stderr)
    sys.exit(1)


def with_injection(netlist):
    """The cells with a 0 V ac source between vcms and the gate of the CMFB pair's vcms device, in core and ota2."""
    lines, cell, found = [], None, {}
    for line in netlist.split("\n"):
        words = line.split()
        first = words[0].lower() if words else ""
        if first == ".subckt":
            cell = words[1].lower()
        elif first == ".ends":
            cell = None
        # the device is found by its nets: a PMOS whose gate is vcms
        if cell in ("core", "ota2") and first[:1] in ("x", "m") and len(words) > 5 and re.fullmatch(r"vcms(__\w+)?", words[2].lower()) \
                and re.search(r"pmos", line, re.I):
            stage = 1 if cell == "core" else 2
            words[2] = "vcms_gate"
            lines += [" ".join(words), f"vcms_inject vcms_gate {line.split()[2]} dc 0 ac {{cinj{stage}}}"]
            found[cell] = found.get(cell, 0) + 1
            continue
        lines.append(line)
    for cell in ("core", "ota2"):
        if found.get(cell) != 1:
            fail(f"found {found.get(cell, 0)} PMOS with gate vcms in subckt {cell}, not one")
    return "\n".join(lines)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"])
    cells = folder / "pm_cells.spice"
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    # A configuration that judges the core alone supplies only it: the rest of the loop comes from the build
    for cell in SURROUNDING:
        if not re.search(rf"(?im)^\.subckt\s+{cell}\s", netlist):
            built = Path("build/xschem") / f"{cell}.spice"
            if not built.is_file():
                fail(f"{built} is missing; run make netlists")
            netlist += "\n" + built.read_text()
    cells.write_text(with_injection(netlist))
    deck = folder / "pm.sp"
    deck.write_text(f"GEMLINE-CHOPPER pm bench\n.include \"{header}\"\n.include \"{cells}\"\n{DECK}.end\n")
    try:
        text = ngspice.run(deck, folder / "pm.log")
    except (ngspice.NgspiceError, subprocess.TimeoutExpired) as error:
        fail(str(error))
    found = {name.lower(): float(value) for name, value in re.findall(rf"(?m)^\s*(\w+)\s*=\s*({NUMBER})\s*$", text)}

    figures, unstable = {}, []
    for loop in LOOPS:
        for mode in MODES:
            name = f"{loop}_{mode}"
            # a margin only for a loop that is negative feedback at low frequency; below the
            # pseudo-resistors' corner an AC-coupled loop may start under 0 dB, rising at about +90 deg
            if abs(found[f"{name}_t0_deg"]) > 90:
                unstable.append(f"{name}: T(1 Hz) = {found[name + '_t0_db']:.1f} dB at {found[name + '_t0_deg']:.0f} deg")
                continue
            # the lower margin where the loop gain falls through 1 more than once
            figures[f"{name}_deg"] = 180 + min(found[f"{name}_phase"], found[f"{name}_last_phase"])
            figures[f"{name}_fc_mhz"] = found[f"{name}_fc_hz"] / 1e6
            figures[f"{name}_crossings"] = found[f"{name}_crossings"]
            figures[f"{name}_t0_db"] = found[f"{name}_t0_db"]
    for mode in MODES:
        both = [figures.get(f"cm2_{rng}_{mode}_deg") for rng in ("hi", "lo")]
        if None not in both:
            figures[f"cm2_{mode}_deg"] = min(both)
    for loop in ("ota1", "ota2_hi", "ota2_lo", "cm1", "cm2"):
        both = [figures.get(f"{loop}_{mode}_deg") for mode in MODES]
        if None not in both:
            figures[f"{loop}_deg"] = min(both)
    for stage in (1, 2):
        figures[f"ota{stage}_a0_db"] = found[f"ota{stage}_a0_db"]
        figures[f"ota{stage}_gbw_mhz"] = 10 ** (found[f"ota{stage}_a0_db"] / 20) * found[f"ota{stage}_f3db_hz"] / 1e6
        figures[f"ota{stage}_unity_mhz"] = found[f"ota{stage}_unity_hz"] / 1e6
    figures["cpu_s"] = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime

    locked = ["ota1_deg", "ota2_hi_deg", "ota2_lo_deg", "cm1_deg", "cm2_deg"]
    for name in locked + [name for name in figures if name not in locked]:
        if name in figures:
            print(f"{name} = {figures[name]:.6g}")
    # such a loop gets no figure, so its row stays unmeasured and fails
    for text in unstable:
        print(f"pm: no phase margin where the loop gain is positive feedback at low frequency: {text}", file=sys.stderr)


if __name__ == "__main__":
    main()
