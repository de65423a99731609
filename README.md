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

Run: `signoff run signoff/godfia.toml` on the working tree at commit bac579d. It ended
`SIGNOFF FAIL` for two reasons that later commits address. At ss_cold the amplifier was ready
4.05 us after the ramp, 0.05 us after the function record started, so the function bench
refused that record; the record now starts at cycle 210. The planted start-up fault made the
startup bench stop with an error instead of failing its row; a start that never reaches 90% is
now given the length of the run. PSRR rows give the worst of eight fixed-seed mismatch samples.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| Maximum-setting gain (gain4) | at least 15 dB | 18.58 dB | 16.50 dB | 19.40 dB | met |
| Gain, settings 0 to 3 | | 2.84, 7.36, 11.31, 14.99 dB | -2.26, 3.63, 8.42, 12.59 dB | 4.42, 8.56, 12.35, 15.91 dB | monotonic |
| Smallest gain step | at least 2.5 dB | 3.59 dB | 3.91 dB | 3.49 dB | met |
| Largest gain step | at most 6.5 dB | 4.52 dB | 5.88 dB | 4.14 dB | met |
| Differential PSRR, 1 MHz ripple | at least 42 dB | 57.1 dB | 48.8 dB | 61.2 dB | met |
| Single-ended rejection advantage over the peer | at least 20 dB | 17.5 dB | | | pending |
| Peer current over amplifier current | 0.9 to 1.1 | 0.980 | | | met |
| Power at 40 MHz, maximum gain | at most 300 uW | 139.2 uW | | | met |
| Function, SNDR of a 10 mV 1 MHz tone | at least 40 dB (tt), 34 dB | 71.2 dB | not read | 73.9 dB | see below |
| Output common-mode error | at most 60 mV | 8.8 mV | not read | 0.2 mV | see below |
| Ready time after a 1 us supply ramp | | 2.98 us | 4.05 us | 3.70 us | printed |
| Loop settling from 100 mV, overshoot | 60 cycles, 25% | no record | no record | no record | pending |
| Gate-bias start-up | at most 5 us | 0.106 us | 0.174 us | 0.068 us | met |
| Track request: phases against trk | 0 errors | 0 | 0 | 0 | met |
| Track request: first sample after idle runs | at most 0.5 dB | 0.02 dB | 0.41 dB | 0.03 dB | met |
| Gate common-mode step at the fall of phi1 | at most 10 mV | 26.8 mV | 33.4 mV | 20.8 mV | pending |
| Memory of the previous sample, 30 mV step | at most 0.5% | 0.82% | 1.55% | 0.11% | pending |
| Differential PSRR, 10 MHz ripple (stretch) | at least 40 dB | 63.1 dB | 62.6 dB | 69.2 dB | met |
| Maximum gain at tt (stretch) | at least 18 dB | 18.58 dB | | | met |
| Core alone, maximum-setting gain (`signoff/fia_core.toml`) | at least 19 dB | 20.37 dB | 21.33 dB | 19.60 dB | met |
| Noise, THD, model agreement, logic, flow | | | | | not built, pending |

The function figure is the SNDR of a transient, in which ngspice devices make no noise, so it
holds distortion, settling and numerical error only. The SNDR including noise will come from the
model, which is not built yet. The function bench ramps the supply in 1 us, prints the ready time
(the bias nodes and vcm within 1 mV of their final values, then 30 amplifications), and reads
its record in cycles 200 to 239 only if the amplifier is ready by then.

The common-mode loop now brings the reservoir midpoint to within 6, 16 and 23 mV of vdd/2 (tt,
ss_cold, ff_hot), but the cmloop bench, which starts the loop filter at 0 V, sees the midpoint
start only 9 to 38 mV from vdd/2 and refuses the record, so both loop rows stay pending.

CPU time of each bench in that run, as wall time per run with eight runs in parallel on 8 cores.
The whole run took 65 minutes. The aim of 20 minutes on 8 cores is not met: the extracted
core, the bootstrapped SAR network and the new blocks made every cycle about twice as slow as
on the first circuit. A looser reltol of 1e-3 was tried on a copy of the function bench at tt
and moved its SNDR from 67.2 to 62.7 dB, more than a tenth of the margin, so it was not used.

| Bench | Runs | Cycles per run | Longest run | All runs | Seconds per cycle |
|---|---|---|---|---|---|
| gain | 3 | 64 | 426 s | 1254 s | 6.7 |
| psrr | 24 | 80 | 679 s | 14532 s | 8.5 |
| psrr10 | 3 | 80 | 543 s | 1589 s | 6.8 |
| se_psrr | 1 | 123 | 1055 s | 1055 s | 8.6 |
| function | 3 | 241 | about 1600 s | about 4700 s | 6.6 |
| cmloop | 3 | 80 | 549 s | 1623 s | 6.9 |
| track | 3 | 106 | 630 s | about 1900 s | 5.9 |
| startup | 3 | | 6 s | 15 s | |

The function and track times are read from the run folders' times and are approximate.

## Layout of the core

![fia_core, drawn by layout/fia_core.tcl](doc/fia_core_layout.png)

The input capacitors lie above and below the interdigitated inverters on the left, and the
reservoir array with its switch row on the right. The picture is generated by `make layout-png`.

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
