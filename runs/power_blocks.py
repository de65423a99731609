#!/usr/bin/env python3
"""Power by block"""
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TOP = os.path.join(ROOT, "circuits", "godfia.spice")
OUTPUT = os.path.join(ROOT, "build", "decks", "power_blocks.sp")

# instances of the top level by block; every instance with a vdd pin must be listed
GROUPS = {
    "phase_gen": ("xphase",),
    "gate_bias": ("xbias",),
    "cm_detector": ("xdet",),
    "core": ("xcore", "xs1t", "xs1b", "xs2t", "xs2b", "xmpre"),
    "boot_switches": ("xrstp", "xrstn", "xgrpa", "xgrna", "xgrpb", "xgrnb", "xtrp", "xtrn", "xsh"),
}

STIMULUS = """
.include $ROOT/benches/sar_load.spice
.param vin_amp=0 vin_f=1meg vin_stop=1 vin_cm={vdd/2}
.param rip_amp=0 rip_f=1meg rip_start=1 vdd_start={vdd} t_ramp=1n
.include $ROOT/benches/harness.spice

* maximum gain, amplify every cycle
vg g_s 0 {vdd}
rg1 g_s g1 1k
rg2 g_s g2 1k
rg3 g_s g3 1k
rg4 g_s g4 1k
rtrk g_s trk 1k

xdut vdd 0 clk inp inn g1 g2 g3 g4 trk outp outn smp smpb phi1 vcm godfia

.nodeset v(phi1)={vdd} v(xdut.phi1e)={vdd} v(xdut.phi2b)={vdd} v(smpb)={vdd}
+ v(xdut.phi1b)=0 v(xdut.phi1eb)=0 v(xdut.phi2)=0 v(smp)=0

.option klu method=gear reltol=1e-3 rshunt=1e12
.control
tran 1n 1.005u
let p_total = v(vdd)*(v(vdd_s)-v(vdd))/1
meas tran total_w avg p_total from=0.75u to=1u
let power_total_uw = total_w*1e6
print power_total_uw
"""


def probed_top():
    """The top level with each block's vdd through its own zero-volt source."""
    owner = {name: group for group, names in GROUPS.items() for name in names}
    lines, seen = [], set()
    with open(TOP) as handle:
        for line in handle:
            tokens = line.split()
            if tokens and tokens[0].lower().startswith("x") and "vdd" in tokens[1:]:
                name = tokens[0].lower()
                if name not in owner:
                    raise SystemExit(f"power_blocks: {name} draws on vdd and has no block")
                seen.add(name)
                line = re.sub(r"(?<=\s)vdd(?=\s)", f"vdd_{owner[name]}", line)
            if line.startswith(".ends"):
                lines += [f"vprobe_{group} vdd vdd_{group} 0\n" for group in GROUPS]
            lines.append(line)
    missing = set(owner) - seen
    if missing:
        raise SystemExit(f"power_blocks: {sorted(missing)} not found in {TOP}")
    return "".join(lines)


def main():
    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    cells = [f".include $ROOT/circuits/{cell}.spice" for cell in
             ("fia_core", "tg_switch", "boot_switch", "phase_gen", "cm_detector", "gate_bias")]
    measures = []
    for group in GROUPS:
        measures += [f"let p_{group} = v(vdd)*i(v.xdut.vprobe_{group})",
                     f"meas tran {group}_w avg p_{group} from=0.75u to=1u",
                     f"let power_{group}_uw = {group}_w*1e6",
                     f"print power_{group}_uw"]
    with open(OUTPUT, "w") as handle:
        handle.write("* godfia power by block\n" + "\n".join(cells) + "\n" + probed_top() + STIMULUS
                     + "\n".join(measures) + "\n.endc\n.end\n")
    print(f"power_blocks: wrote {OUTPUT}")


if __name__ == "__main__":
    sys.exit(main())
