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

Every figure below comes from the schematic (no layout is drawn yet), each bench at the corners
of the specification (tt: 1.2 V, 27 C; ss_cold: 1.08 V, -40 C; ff_hot: 1.32 V, 85 C). A blank cell is
a corner at which the specification does not hold the row. Every unmet row stands in
`signoff/pending` with its reason.

Run: `bash .ci/run` on a clean clone with an empty HOME, commit c26f0c4, which ended
`SIGNOFF OPEN`. PSRR rows give the worst of eight fixed-seed mismatch samples.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| Maximum-setting gain (gain4) | at least 15 dB | 18.19 dB | 19.54 dB | 19.06 dB | met |
| Gain, settings 0 to 3 | | -0.11, 4.93, 9.29, 13.78 dB | 1.38, 6.28, 11.09, 15.60 dB | 1.82, 5.95, 10.18, 14.66 dB | monotonic |
| Smallest gain step | at least 2.5 dB | 4.36 dB | 3.94 dB | 4.13 dB | met |
| Largest gain step | at most 6.5 dB | 5.04 dB | 4.90 dB | 4.48 dB | met |
| Differential PSRR, 1 MHz ripple | at least 42 dB | 48.1 dB | 40.0 dB | 51.8 dB | pending (ss_cold) |
| Single-ended rejection advantage over the peer | at least 20 dB | 17.4 dB | | | pending |
| Peer current over amplifier current | 0.9 to 1.1 | 0.974 | | | met |
| Power at 40 MHz, maximum gain | at most 300 uW | 116.9 uW | | | met |
| Function, SNDR of a 10 mV 1 MHz tone | at least 40 dB (tt), 34 dB | 74.1 dB | 38.1 dB | 73.6 dB | met |
| Output common-mode error | at most 60 mV | 4.8 mV | 11.7 mV | 5.5 mV | met |
| Loop settling from 100 mV, overshoot | 60 cycles, 25% | no record | no record | no record | pending |
| Gate-bias start-up | at most 5 us | 0.101 us | 0.160 us | 0.065 us | met |
| Differential PSRR, 10 MHz ripple (stretch) | at least 40 dB | 74.9 dB | 61.4 dB | 83.3 dB | met |
| Maximum gain at tt (stretch) | at least 18 dB | 18.19 dB | | | met |
| Noise, THD, model agreement, logic, flow | | | | | not built, pending |

The function figure is the SNDR of a transient, in which ngspice devices make no noise, so it
holds distortion, settling and numerical error only. Its record starts at cycle 160 after
power-up, once vcm and the bias nodes have settled.

The common-mode loop settles inside its range at every corner, but it cannot start the reservoir
midpoint 100 mV from vdd/2. From the low end of its range the midpoint starts 62, 61 and 75 mV
below vdd/2 (tt, ss_cold, ff_hot), so the cmloop bench refuses the record. In that run the loop
leaves the midpoint 50, 35 and 67 mV below vdd/2. Runs of the same bench outside sign-off, recorded
in `doc/cm_loop.rst`, show it within 5 mV of its final value after 12, 24 and 11 cycles.

Time of each bench in that run, as wall time per run with eight runs in parallel on 8 cores. The
whole `.ci/run` took 29.8 minutes (198 run-minutes).

| Bench | Runs | Cycles per run | Longest run | All runs | Seconds per cycle |
|---|---|---|---|---|---|
| gain | 3 | 64 | 206 s | 606 s | 3.2 |
| psrr | 24 | 80 | 329 s | 7155 s | 3.7 |
| psrr10 | 3 | 80 | 266 s | 781 s | 3.3 |
| se_psrr | 1 | 123 | 466 s | 466 s | 3.8 |
| function | 3 | 201 | 695 s | 2029 s | 3.4 |
| cmloop | 3 | 80 | 283 s | 835 s | 3.5 |
| startup | 3 | | 2 s | 5 s | |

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
