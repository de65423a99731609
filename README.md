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

Every figure below comes from the schematic (no layout is drawn yet), from one whole
`signoff run signoff/godfia.toml` on 2026-12-22, each bench at the corners of the specification
(tt: 1.2 V, 27 C; ss_cold: 1.08 V, -40 C; ff_hot: 1.32 V, 85 C). A dash means that the bench gave
no figure there, and the reason stands in `signoff/pending`.

RESULTS_TABLE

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
