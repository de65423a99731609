# godfia

godfia is a programmable-gain ADC driver for a microcontroller SAR ADC on IHP SG13G2. It is a
fully differential floating-inverter dynamic amplifier (FIA) clocked at 40 MHz, and it runs from
the 1.08 to 1.32 V rail that it shares with the CPU and flash logic, with no LDO. During
amplification a floating reservoir capacitor (CRES) cuts the inverter current loop off from both
rails, so ripple reaches both outputs alike. Gain is set in five steps by the size of CRES, through
a thermometer-coded array whose segments are sized for near-equal steps in dB.

## Block diagram

```
            clk                                g1..g4
             |                                   |
        +----v-----+  phi1 phi1e phi2   +--------v---------------------------+
        | phase_gen|------------------->|  fia_core                          |
        +----------+  smp smpb phi1     |   CRES base + 4 anti-parallel      |
                                        |   segments, two inverters with     |
 inp --[boot_switch, track]--> xp ----->|   split gates, 4 x 1 pF Cin        |---+--> outp
 inn --[boot_switch, track]--> xn ----->|                                    |---|--> outn
         [boot_switch, short xp-xn]     +--^--------^----------^-------------+   |
                                           |        |          |                 |
              S1 (tg_switch, phi1): CRES to vdd/vss |          |                 |
              S2 (tg_switch, phi2): CRES to sources |   gate reset (boot_switch, phi1e)
                                                    |          |                 |
        +-----------+  vbn vbp                      |          |   +-------------v--+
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

Run: `signoff run signoff/godfia.toml` from `bash .ci/run` on a clean clone, commit 201d478 with the
pending list of this commit. All figures are from the schematic. PSRR rows give the worst of eight
fixed-seed mismatch samples.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| Maximum-setting gain (gain4) | at least 15 dB | 17.04 dB | 16.47 dB | 18.24 dB | met |
| Gain, settings 0 to 3 | | -10.29, -1.13, 6.26, 12.19 dB | -10.62, -1.13, 6.24, 12.05 dB | -9.16, 0.06, 7.46, 13.39 dB | monotonic |
| Smallest gain step | at least 2.5 dB | 4.85 dB | 4.42 dB | 4.86 dB | met |
| Largest gain step | at most 6.5 dB | 9.16 dB | 9.49 dB | 9.21 dB | pending |
| Differential PSRR, 1 MHz ripple | at least 42 dB | 47.9 dB | 39.8 dB | 53.2 dB | pending (ss_cold) |
| Single-ended rejection advantage over the peer | at least 20 dB | 16.3 dB | | | pending |
| Peer current over amplifier current | 0.9 to 1.1 | 0.995 | | | met |
| Power at 40 MHz, maximum gain | at most 300 uW | 101.6 uW | | | met |
| Function, SNDR of a 10 mV 1 MHz tone | at least 40 dB (tt), 34 dB | 53.4 dB | 12.9 dB | 57.1 dB | pending (ss_cold) |
| Output common-mode error | at most 60 mV | 40.8 mV | 40.6 mV | 53.7 mV | met |
| Loop settling from 100 mV, overshoot | 60 cycles, 25% | no record | no record | no record | pending |
| Gate-bias start-up | at most 5 us | 0.079 us | 0.127 us | 0.052 us | met |
| Differential PSRR, 10 MHz ripple (stretch) | at least 40 dB | 69.3 dB | 66.2 dB | 75.2 dB | met |
| Maximum gain at tt (stretch) | at least 18 dB | 17.04 dB | | | missed |
| Noise, THD, model agreement, logic, flow | | | | | not built, pending |

In that run the loop rows passed with settling in 2, 8 and 1 cycles, but the reservoir midpoint
started only 34 mV (tt) from vdd/2, not the 100 mV that the rows state. The cmloop measurement now
refuses such a record, so these rows stand in `signoff/pending`.

Time of each bench in that run, as wall time per run with eight runs in parallel on 8 cores. The
whole `signoff run` took 32 minutes (237 CPU-minutes), over the 30-minute aim.

| Bench | Runs | Longest run | All runs |
|---|---|---|---|
| gain | 3 | 560 s | 1618 s |
| psrr | 24 | 419 s | 9375 s |
| psrr10 | 3 | 405 s | 1169 s |
| se_psrr | 1 | 494 s | 494 s |
| function | 3 | 404 s | 1112 s |
| cmloop | 3 | 201 s | 585 s |
| startup | 3 | 2 s | 4 s |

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
| outp, outn | output | amplified sample, valid from the fall of phi2 to the rise of phi1 |
| smp, smpb | output | SAR track phase, a copy of phi2, and its complement |
| phi1 | output | reset phase, for the gain-control register's clock |
| vcm | output | output reset level and SAR mid-scale, vdd/2 filtered |

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | the leaf schematics, one block each |
| `circuits/` | netlists written from the schematics by `make netlists`, and the hand-written top level `godfia.spice` |
| `benches/` | the sign-off benches, the SAR network, the peer and the sampled-output measurement |
| `runs/` | design runs outside sign-off, started by make targets and recorded in `doc/` |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | block pages, the design review, run records and design-failure notes |
| `tests/` | tests of the measurement code |

## Design runs

| Target | What it records | Record |
|---|---|---|
| `make ron-sweep` | on-resistance of every mid-rail switch against node voltage | `doc/ron_sweep.rst` |
| `make gate-bias-op` | gate_bias operating point with vctl at balance and 50 mV either side | `doc/gate_bias.rst` |
| `make phase-timing` | the phase generator's timing table | `doc/phase_gen.rst` |
| `make authority` | output common-mode drift over amplification against vctl | `doc/cm_loop.rst` |

## Tools

ngspice 45 with the kit's PSP models, xschem 3.4 with the kit's symbols, Python 3 with numpy and
scipy, pytest for the tests, and `signoff` for the sign-off. The kit is `$PDK_ROOT/ihp-sg13g2`.
