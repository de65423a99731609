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

Run: `.ci/run` on a clean clone of commit 630291a with an empty HOME and the shared folder beside
it. It passed (exit 0), `signoff/fia_core.toml` ended SIGNOFF PASS and `signoff/godfia.toml`
ended SIGNOFF OPEN (22 of 26 spec items met, faults 4 of 4). PSRR rows give the worst of eight
fixed-seed mismatch samples. The figures of every row at every corner, with margins, the gain
table, the noise terms, power by block, offset and the plots are in the datasheet,
[doc/datasheet.rst](doc/datasheet.rst).

| Row | Limit | tt | ss_cold | ff_hot | Source | Status |
|---|---|---|---|---|---|---|
| Maximum-setting gain (gain4) | at least 15 dB | 20.86 dB | 20.43 dB | 20.95 dB | extracted | met |
| Smallest gain step | at least 2.5 dB | 3.03 dB | 3.24 dB | 2.98 dB | extracted | met |
| Largest gain step | at most 6.5 dB | 3.27 dB | 3.66 dB | 3.25 dB | extracted | met |
| Differential PSRR, 1 MHz ripple | at least 42 dB | 60.7 dB | 51.7 dB | 66.7 dB | extracted | met |
| Single-ended rejection advantage over the peer | at least 20 dB | 21.53 dB | | | extracted | met |
| Peer current over amplifier current | 0.9 to 1.1 | 0.997 | | | extracted | met |
| Input-referred noise per sample (estimate) | at most 150 uVrms | 95.8 uVrms | | | extracted | met |
| THD, 30 mV at 1 MHz, maximum gain | at most -40 dBc | -54.8 dBc | | | model | met |
| Model against transistors, gain of every setting | at most 1 dB | 0.27 dB | 0.31 dB | 0.26 dB | model, extracted | met |
| Power at 40 MHz, maximum gain | at most 300 uW | 195.2 uW | | | extracted | met |
| Function, SNDR of a 10 mV 1 MHz tone | at least 40 dB (tt), 34 dB | 72.1 dB | 67.4 dB | 73.9 dB | extracted | met |
| Output common-mode error | at most 60 mV | 5.1 mV | 18.6 mV | 3.4 mV | extracted | met |
| Loop settling from 100 mV | at most 60 cycles | 10 | no record | no record | extracted | pending |
| Loop overshoot | at most 25% | 10.7% | no record | no record | extracted | pending |
| Loop residual output common mode (own row) | at most 30 mV | 4.7 mV | 18.1 mV | 3.3 mV | extracted | met |
| Gate-bias start-up | at most 5 us | 0.177 us | 0.294 us | 0.117 us | schematic | met |
| Track request: phases against trk | 0 errors | 0 | 0 | 0 | extracted | met |
| Track request: first sample after idle runs | at most 0.5 dB | 0.013 dB | 0.053 dB | 0.017 dB | extracted | met |
| Gate common-mode step at the fall of phi1 | at most 10 mV | 27.3 mV | 5.9 mV | 26.7 mV | extracted | pending |
| Memory of the previous sample, 30 mV step | at most 0.5% | 0.22% | 1.06% | 0.09% | extracted | pending |
| Gain-control testbench mismatches; unknown outputs after reset | 0; 0 | 0; 0 | | | RTL | met |
| Gain-control slack, slow and fast, 5% derate; route violations | at least 0 ns; 0 | 0.392 ns, 0.102 ns; 0 | | | stock flow | met |
| Differential PSRR, 10 MHz ripple (stretch) | at least 40 dB | 62.2 dB | 56.6 dB | 63.6 dB | extracted | met |
| Maximum gain at tt (stretch) | at least 18 dB | 20.86 dB | | | extracted | met |
| Core alone, maximum-setting gain (`signoff/fia_core.toml`) | at least 19 dB | 20.80 dB | 21.90 dB | 19.92 dB | extracted | met |

"Extracted" means the core's extracted layout with the other blocks as schematics. The core-alone
gains come from the sign-off of the redrawn core (8 fingers per device) before the loop change.
The function figure is the SNDR of a transient, in which ngspice devices make no noise, so it holds
distortion, settling and numerical error only. With the noise estimate added, the model gives
37.4 dB at tt for the same 10 mV tone. The function bench ramps the supply in 1 us and reads its
record in cycles 310 to 349 only if the amplifier is ready by then (the bias nodes and vcm within
1 mV of their final values, then 30 amplifications). The ready times of this run are 3.78, 6.10
and 6.00 us after the ramp (tt, ss_cold, ff_hot).

The common-mode loop nulls the output common mode against vcm at the end of amplification. Held
at the bottom of its range, it starts the reservoir midpoint 110.3 mV from vdd/2 at tt but only
97.9 and 89.7 mV at ss_cold and ff_hot on the extracted core, so the two loop rows have a record
at tt only (see *Common-mode loop*).

CPU time of that run. `.ci/run` printed `ci: CPU time 168.9 minutes` (user and system time of
the script and everything it ran) for a wall time of 29 minutes on 8 cores, with nothing else
running on the machine. An earlier clean-clone run on de91556, before the noise bench, printed
184.6 CPU-minutes for 37 minutes while other simulations shared the machine, and gave the same
figures for every other row. The plan's budget once the noise, model, logic and flow benches are
in is 200 CPU-minutes, which this run meets. A later clean-clone run on aecc914, with the same
benches and only code-tidying and text changes, printed 206.8 CPU-minutes, so the run-to-run
spread crosses that budget. The budget of 150 CPU-minutes for the circuit before
those benches is not met. The run folders add up to 154 minutes, of which the benches that
existed before them take 143, and the two planted faults that rerun those benches (steering on
cmloop, start-up device on startup) add about 9, so that circuit alone would come to about
152 minutes with the netlists, layout and tests. Two clean-clone runs on 4f254a2, side by side
with an empty HOME, measured the 2-core time: the one held to two cores by `taskset -c 0,1`
printed 167.1 CPU-minutes for 86 minutes of wall time, and the one on the other six cores
printed 169.2 CPU-minutes for 37 minutes. Both ended with fia_core at SIGNOFF PASS and godfia
OPEN at 22 of 26 spec items with faults 4 of 4. The table gives each bench's runs as wall time
per run with eight runs in parallel on 8 cores.

| Bench | Runs | Cycles per run | reltol | Print step | Longest run | All runs | Seconds per cycle |
|---|---|---|---|---|---|---|---|
| psrr | 24 | 57 | 1e-3 | 1 ns | 188 s | 3666 s | 2.7 |
| function | 3 | 351 | 1e-3 | 1 ns | 691 s | 2026 s | 1.9 |
| gain | 3 | 64 | 1e-4 | 0.25 ns | 350 s | 1025 s | 5.3 |
| track | 3 | 106 | 1e-3 | 1 ns | 191 s | 546 s | 1.7 |
| cmloop | 3 | 80 | 1e-3 | 1 ns | 179 s | 520 s | 2.2 |
| model | 3 | 58 | 1e-3 | 1 ns | 145 s | 433 s | 2.5 |
| psrr10 | 3 | 57 | 1e-3 | 1 ns | 135 s | 382 s | 2.2 |
| se_psrr | 1 | 123 | 1e-3 | 1 ns | 366 s | 366 s | 3.0 |
| noise | 1 | 38, then 13 small-signal decks | 1e-4 | 1 ns | 195 s | 195 s | |
| flow | 1 | | | | 45 s | 45 s | |
| startup | 3 | | 1e-4 | | 12 s | 22 s | |
| logic_bench, logic_reset | 2 | | | | under 1 s | under 1 s | |
| all benches | 48 | | | | | 9226 s (154 min) | |

The planted faults took another 314 s of wall time (the model fault reruns the model bench and the
steering fault the cmloop bench at three corners).

What changed, and the paired runs behind it (`signoff sim`, extracted core; "before" is the
committed setting):

| Change | Bench | Figures before and after | Kept |
|---|---|---|---|
| Print step 0.25 to 1 ns (the largest time step) | psrr, 80 cycles, 2 samples at tt and ss_cold | 67.60 to 67.63, 63.69 to 63.69, 54.32 to 54.40, 54.37 to 54.47 dB | yes |
| Print step 0.25 to 1 ns | cmloop, tt and ss_cold | residual 4.0 to 4.05, 17.8 to 17.71 mV | yes |
| Print step 0.25 to 1 ns | se_psrr, tt | advantage 18.96 to 19.02 dB, current ratio 1.000 to 0.9995 | yes |
| Print step 0.25 to 1 ns | gain, three corners | memory_pct 1.13 to 0.96% at ss_cold and 0.21 to 0.18% at tt, more than a tenth of the tt margin | no |
| psrr and psrr10 records of 57 cycles, held levels at cycles 3 to 12, ripple recorded over 16 to 55 | psrr, 2 samples at tt and ss_cold, both at 1 ns | 67.63 to 68.32, 63.69 to 61.81, 54.40 to 54.21, 54.47 to 56.38 dB; the gain read early is 0.3 and 0.5 dB lower at tt | yes |
| The same | psrr10, three corners | 62.3 to 62.0, 56.6 to 56.1, 63.7 to 63.8 dB | yes |
| reltol 1e-4 to 1e-3, both at 1 ns | function, three corners | SNDR 71.78 to 69.00, 66.77 to 65.83, 73.81 to 71.47 dB (tenths of margin 3.2, 3.3, 4.0); output common mode 4.31 to 5.28, 17.66 to 18.49, 3.31 to 3.95 mV | yes |
| reltol 1e-4 to 1e-3, both at 1 ns | cmloop, tt and ss_cold | residual 4.05 to 4.84 and 17.71 to 18.21 mV; settling 10 to 10 cycles, overshoot 10.9 to 10.5% at tt | yes |
| reltol 1e-4 at 0.25 ns to 1e-3 at 1 ns | track, three corners | idle gain error 0.006 to 0.006, 0.050 to 0.052, 0.004 to 0.005 dB; no phase errors | yes |
| reltol 3e-4 | psrr, 2 samples per corner | -0.7, -6.1, -0.4, -0.7, +2.5 and +1.4 dB | no |
| Trapezoidal integration in place of gear | psrr, 2 samples at tt | 68.32 to 68.41 and 61.81 to 65.64 dB | no |
| SAR network with ideal bootstraps (one kit nmos per switch, gate from a controlled source) | psrr, 2 samples at tt and ss_cold | gain up by 0.45 to 0.81 dB, psrr moved by -2.2 to +2.1 dB (see *The SAR network opens after the output reset has started*) | no |
| First track run of 13 cycles in place of 35 | track, three corners at reltol 1e-3 | idle gain error 0.385 and 0.410 dB at tt and ss_cold, because the gain is still rising for about 35 cycles after the operating point | no |
| reltol 1e-4 to 1e-3 | psrr, all 24 samples | worst sample of each corner 61.0 to 60.7, 51.7 to 51.7, 68.3 to 66.7 dB (tenths of margin 1.9, 0.97, 2.6); single samples far above the limit moved by up to 7 dB, for example 67.4 to 74.4 dB at ss_cold | yes |
| reltol 1e-4 to 1e-3 | psrr10, three corners | 62.0 to 62.2, 56.1 to 56.6, 63.9 to 63.6 dB | yes |
| reltol 1e-4 to 1e-3 | se_psrr, tt | advantage 21.42 to 21.53 dB (a tenth of the margin is 0.14), current ratio 0.9977 to 0.9975; 3e-4 gave 21.49 dB | yes |
| trtol 7 to 20 and to 50 at reltol 1e-4 | psrr, one sample at tt and ss_cold | 61.08 to 60.04 and 61.78 dB at tt, 55.52 to 55.58 and 57.57 dB at ss_cold; 1.4 and 1.7 times faster, less than reltol 1e-3 | no |
| reltol 3e-3 | function, three corners | every run stopped with a time step too small | no |
| reltol 1e-4 to 1e-3 | gain, three corners | memory_pct 0.22 to 0.24, 1.06 to 1.15 and 0.09 to 0.13%, gate step 27.3 to 28.7 mV at tt | no |

A tighter step (reltol 7e-5) on the psrr bench moved the two tt samples by -0.9 and -1.1 dB and
made the operating point fail for one ss_cold sample, so a psrr figure at reltol 1e-4 carries
about a decibel of numerical error of its own.

The times are read from the run folders' file times and are approximate.


## Layout of the core

![fia_core, drawn by layout/fia_core.tcl](doc/fia_core_layout.png)

The input capacitors lie above and below the interdigitated inverters on the left, and the
reservoir array with its switch row on the right. The picture is generated by `make layout-png`.

## Starting godfia in your bench

The benches give the phase generator's latch a node set in its phase-1 state (the `.nodeset` line of
any bench in `benches/`, for an instance named `xdut`). ngspice then reaches the operating point by
gmin stepping, and for some mismatch samples only by its transient fallback, which signoff reports
as a note. gate_bias carries its own node sets for the precharge chain and for the three divider
nodes at their 1.2 V ratios; without the divider's, the gain and se_psrr runs at ss_cold met a
singular matrix once the second filter pole was added. An operating-point check ran the gain, psrr,
psrr10, se_psrr, cmloop and track decks cut to 20 ns at every corner with eight mismatch samples
(138 runs, before the function record moved). None failed: six tt runs reached the operating point
through the transient fallback, 126 by dynamic gmin stepping, and six printed neither line (the one
of them that was read had gone past both kinds of gmin stepping). A fuller start file that also
named the reference, vctl and the detector holds made the operating point fail for one of eight tt
mismatch samples and is not used. If your bench cannot find an operating point, start from power-up
instead: ramp vdd with `uic` as `benches/function.sp` does, and read samples only after the ready
time that it prints.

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
| `rtl/`, `tb/`, `flow/` | the gain-control logic, its testbenches and runner, and its stock-flow script and settings |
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
| `make power-blocks` | supply power of each block at maximum gain, tt | `doc/datasheet.rst` |
| `make mode-change` | samples around changes of the gain code and trk_req through the co-simulated gain_ctrl, every corner | *Mode change* |
| `make clock-pause` | restart time after a 1 ms clock pause at ff_hot, beside the function bench | *Clock pause* |
| `make layout`, `make layout-png` | the drawn core and its picture | `doc/fia_core.rst` |
| `make logic`, `make flow` | the gain-control testbenches, and the logic through the stock flow | `doc/gain_ctrl.rst` |

## Tools

ngspice 45 with the kit's PSP models, xschem 3.4 with the kit's symbols, Magic with the kit's
technology file for the layout, KLayout for its picture, Python 3 with numpy and scipy, pytest for
the tests, and `signoff` for the sign-off. The kit is `$PDK_ROOT/ihp-sg13g2`.
