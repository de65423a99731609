# godfia

godfia is a programmable-gain ADC driver for a microcontroller SAR ADC on IHP SG13G2. It is a
fully differential floating-inverter dynamic amplifier (FIA) clocked at 40 MHz, and it runs from
the 1.08 to 1.32 V rail that it shares with the CPU and flash logic, with no LDO. During
amplification a floating reservoir capacitor (CRES) cuts the inverter current loop off from both
rails, so ripple reaches both outputs alike. Gain is set in five steps by the size of CRES, through
a thermometer-coded array whose segments are sized for near-equal steps in dB.

## Block diagram

```
            clk   trk                          g1..g4
             |     |                             |
        +----v-----v+ phi1 phi1e phi2   +--------v---------------------------+
        | phase_gen |------------------>|  fia_core (drawn)                  |
        +-----------+ smp pre           |   CRES base + 4 anti-parallel      |
                                        |   segments, two inverters with     |
 inp --[boot_switch, track]--> xp ----->|   split gates, 4 x 1 pF Cin        |---+--> outp
 inn --[boot_switch, track]--> xn ----->|                                    |---|--> outn
         [boot_switch, short xp-xn]     +--^--------^----------^-------------+   |
                                           |        |          |                 |
              S1 (tg_switch, phi1): CRES to vdd/vss |          |                 |
              S2 (tg_switch, phi2): CRES to sources, precharged to the rails     |
                                                    |   gate reset (boot_switch, phi1e)
        +-----------+  vbn vbp (push-pull)          |          |   +-------------v--+
        | gate_bias |-------------------------------+----------+   |  cm_detector   |
        |  ref, replicas, steering, vcm divider     |<--- vctl ----|  sense, hold,  |
        +-----------+------> vcm (output reset, SAR mid-scale)     |  integrator    |
                                                                   +----------------+
```

## Results

`fia_core` is drawn (`layout/fia_core.tcl`) and every figure below that involves it comes from its
extracted layout, with the other blocks as schematics. The corners are those of the
specification (tt: 1.2 V, 27 C; ss_cold: 1.08 V, -40 C; ff_hot: 1.32 V, 85 C). A blank cell is a
corner at which the specification does not hold the row. Every unmet row stands in
`signoff/pending` with its reason.

Run: `.ci/run` on a clean clone of commit 21ce260 with an empty HOME and the shared folder beside
it. It passed (exit 0), `signoff/fia_core.toml` ended SIGNOFF PASS and `signoff/godfia.toml`
ended SIGNOFF OPEN (13 of 26 spec items met, faults 2 of 2). Every figure below equals the
previous clean-clone run on d4b6299 to the printed digit, because the circuit did not change.
PSRR rows give the worst of eight fixed-seed mismatch samples.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| Maximum-setting gain (gain4) | at least 15 dB | 20.85 dB | 20.43 dB | 20.94 dB | met |
| Smallest gain step | at least 2.5 dB | 3.03 dB | 3.24 dB | 2.98 dB | met |
| Largest gain step | at most 6.5 dB | 3.27 dB | 3.68 dB | 3.25 dB | met |
| Differential PSRR, 1 MHz ripple | at least 42 dB | 61.3 dB | 51.1 dB | 65.0 dB | met |
| Single-ended rejection advantage over the peer | at least 20 dB | 18.96 dB | | | pending |
| Peer current over amplifier current | 0.9 to 1.1 | 1.000 | | | met |
| Power at 40 MHz, maximum gain | at most 300 uW | 195.2 uW | | | met |
| Function, SNDR of a 10 mV 1 MHz tone | at least 40 dB (tt), 34 dB | 72.2 dB | 67.5 dB | 73.7 dB | met |
| Output common-mode error | at most 60 mV | 4.3 mV | 17.7 mV | 3.4 mV | met |
| Loop settling from 100 mV | at most 60 cycles | 10 | no record | no record | pending |
| Loop overshoot | at most 25% | 11.0% | no record | no record | pending |
| Loop residual output common mode (own row) | at most 30 mV | 4.0 mV | 17.8 mV | 3.2 mV | met |
| Gate-bias start-up | at most 5 us | 0.177 us | 0.294 us | 0.117 us | met |
| Track request: phases against trk | 0 errors | 0 | 0 | 0 | met |
| Track request: first sample after idle runs | at most 0.5 dB | 0.006 dB | 0.050 dB | 0.004 dB | met |
| Gate common-mode step at the fall of phi1 | at most 10 mV | 27.4 mV | 6.1 mV | 26.8 mV | pending |
| Memory of the previous sample, 30 mV step | at most 0.5% | 0.21% | 1.13% | 0.09% | pending |
| Differential PSRR, 10 MHz ripple (stretch) | at least 40 dB | 62.3 dB | 56.6 dB | 63.7 dB | met |
| Maximum gain at tt (stretch) | at least 18 dB | 20.85 dB | | | met |
| Core alone, maximum-setting gain (`signoff/fia_core.toml`) | at least 19 dB | 20.80 dB | 21.90 dB | 19.92 dB | met |
| Noise, THD, model agreement, logic, flow | | | | | not built, pending |

The core-alone gains come from the sign-off of the redrawn core (8 fingers per device) before the
loop change. The function figure is the SNDR of a transient, in which ngspice devices make no
noise, so it holds distortion, settling and numerical error only. The SNDR including noise will
come from the model, which is not built yet. The function bench ramps the supply in 1 us and
reads its record in cycles 210 to 249 only if the amplifier is ready by then (the bias nodes and
vcm within 1 mV of their final values, then 30 amplifications).

The common-mode loop nulls the output common mode against vcm at the end of amplification. Held
at the bottom of its range, it starts the reservoir midpoint 108.7 mV from vdd/2 at tt but only
96.6 and 87.6 mV at ss_cold and ff_hot on the extracted core, so the two loop rows have a record
at tt only (see *Common-mode loop*).

CPU time of that run. `.ci/run` printed `ci: CPU time 402.4 minutes` (user and system time of
the script and everything it ran) for a wall time of 66 minutes on 8 cores. That is far over the
budget of 150 CPU-minutes, so a 2-core machine would need over three hours, and the budget stands
open in `signoff/pending`. The table gives each bench's runs as wall time per run with eight runs
in parallel on 8 cores. Per cycle this is 1.1 to 1.4 times the time of the earlier run on
d4b6299, on a machine of the same kind.

| Bench | Runs | Cycles per run | Longest run | All runs | CPU-seconds per cycle |
|---|---|---|---|---|---|
| gain | 3 | 64 | 398 s | 1114 s | 5.8 |
| psrr | 24 | 80 | 506 s | 11562 s | 6.0 |
| psrr10 | 3 | 80 | 491 s | 1406 s | 5.9 |
| se_psrr | 1 | 123 | 966 s | 966 s | 7.9 |
| function | 3 | 251 | 1453 s | 4303 s | 5.7 |
| cmloop | 3 | 80 | 586 s | 1693 s | 7.1 |
| track | 3 | 106 | 595 s | 1618 s | 5.1 |
| startup | 3 | | 8 s | 19 s | |
| all benches | 43 | | | 22682 s (378 min) | |

The planted faults took another 482 s of wall time. Two ways to cut the time were measured and
not kept. reltol 3e-4 on the psrr bench ran 1.4 times faster, but in a paired run of two samples
per corner (57-cycle record, extracted core) it moved psrr_diff_db by -0.7, -6.1, -0.4, -0.7,
+2.5 and +1.4 dB (tt, tt, ss_cold, ss_cold, ff_hot, ff_hot), more than a tenth of the margins.
Shorter records (psrr 57 cycles with the ripple recorded first, psrr10 37, track 84) needed a
fuller defined start, which made the operating point fail for mismatch samples (see *Operating
point of the whole circuit*), and were taken back with it.

The times are read from the run folders' file times and are approximate.

## Layout of the core

![fia_core, drawn by layout/fia_core.tcl](doc/fia_core_layout.png)

The input capacitors lie above and below the interdigitated inverters on the left, and the
reservoir array with its switch row on the right. The picture is generated by `make layout-png`.

## Starting godfia in your bench

The benches give the phase generator's latch a node set in its phase-1 state (the `.nodeset` line
of any bench in `benches/`, for an instance named `xdut`). ngspice then reaches the operating
point by gmin stepping, and for some mismatch samples only by its transient fallback, which
signoff reports as a note. A fuller start file that also named the reference, vctl and the
detector holds made the operating point fail for one of eight tt mismatch samples and is not
used. If your bench cannot find an operating point, start from power-up instead: ramp vdd with
`uic` as `benches/function.sp` does, and read samples only after the ready time that it prints.

## Quick start

On a fresh machine of this project's kind, from the repository root:

| Purpose | Command |
|---|---|
| The main job: netlists from the schematics, tests and the whole sign-off | `bash .ci/run` |
| The tests | `make test` |

`signoff` is a tool that the project needs, installed on the machine. Only a last line of
`SIGNOFF PASS` from `signoff run` is a sign-off. While the rows in `signoff/pending` stand, the run
ends `SIGNOFF OPEN`.

While designing, run one bench at one corner with
`signoff sim signoff/godfia.toml gain --corner tt` (or `make sim BENCH=gain CORNER=tt`).

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V rail shared with the CPU and flash |
| clk | input | 40 MHz, 50% duty, CMOS levels; high is amplification (phi2) |
| inp, inn | input | differential input, sampled at the fall of phi1 |
| g1, g2, g3, g4 | input | thermometer gain code, g1 first; change only after phi1 has risen |
| trk | input | registered track request; high amplifies in that cycle, low gives a reset phase only |
| outp, outn | output | amplified sample, valid from the fall of phi2 to the rise of phi1 |
| smp, smpb | output | SAR track phase, a copy of phi2, and its complement |
| phi1 | output | reset phase, for the gain-control register's clock |
| vcm | output | output reset level and SAR mid-scale, vdd/2 filtered |

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | the leaf schematics, one block each |
| `circuits/` | netlists written from the schematics by `make netlists`, and the hand-written top level `godfia.spice` |
| `layout/` | the Magic script that draws `fia_core` |
| `benches/` | the sign-off benches, the SAR network, the peer and the sampled-output measurement |
| `runs/` | design runs outside sign-off, started by make targets and recorded in `doc/` |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | block pages, the design review, run records and design-failure notes |
| `tests/` | tests of the measurement code, their cases, and the planted faults |

## Design runs

| Target | What it records | Record |
|---|---|---|
| `make ron-sweep` | on-resistance of every mid-rail switch against node voltage | `doc/ron_sweep.rst` |
| `make gate-bias-op` | gate_bias operating point with vctl at balance and 50 mV either side | `doc/gate_bias.rst` |
| `make phase-timing` | the phase generator's timing table | `doc/phase_gen.rst` |
| `make authority` | midpoint and output common mode with the loop filter held at five voltages | `doc/cm_loop.rst` |
| `make cres-sweep` | gain of the whole circuit against reservoir size | `doc/fia_core.rst` |
| `make bias-cm-step` | recovery of vbn and vbp after input common-mode steps | `doc/gate_bias.rst` |
| `make crossings` | each block's shortest bench at the crossings of the corners | `doc/crossings.rst` |
| `make layout`, `make layout-png` | the drawn core and its picture | `doc/fia_core.rst` |

## Tools

ngspice 45 with the kit's PSP models, xschem 3.4 with the kit's symbols, Magic with the kit's
technology file for the layout, KLayout for its picture, Python 3 with numpy and scipy, pytest for
the tests, and `signoff` for the sign-off. The kit is `$PDK_ROOT/ihp-sg13g2`.
