# opal-strip

opal-strip is one readout channel for the silicon microstrip tracker of a high-luminosity
collider, built at transistor level in IHP SG13G2 on sg13_lv devices at 1.2 V. A charge-sensitive
preamplifier with a linear-region MOS reset integrates the strip's charge on a 200 fF MIM
capacitor. A pole-zero network of matched MOS units removes the reset tail, two active RC
low-pass stages complete a CR-RC² shaper with a peaking time near 25 ns, and an NMOS source
follower drives the 100 fF comparator input. A self-biased constant-gm generator with a start-up
circuit biases every block. The preamplifier's core is drawn with gdstk and the kit's PCells,
and every channel bench runs on its extracted netlist.

```
 strip ──┬── preamp ──── pz ──── Rd ──> lowpass 1 ──> lowpass 2 ──> follower ──> comparator
  10 pF ─┘  Cf ∥ Rf   Cpz ∥ Rpz          (inverting)    (inverting)    NMOS        (100 fF)
  1 nA      boosted sink and folded cascode   ^ resistor level sinks
              └──────── 10 and 100 uA sinks from the constant-gm bias ────────┘
```

Rf and the Rpz units are repeated instances of one linear-region NMOS on one gate voltage, taken
from a replica whose source sits at the input level, so the pole-zero cancellation follows
process, supply and temperature with no trim. Five Rpz units match five Cpz units. The output
sink and the folded cascode are gain-boosted, which holds A0·Cf/Ctot above 50 at every corner,
and the folded cascode's booster follows a ground-referred reference whose temperature
coefficient keeps room above the 16 fC peak and under the input-branch source at four of the
five corners; at ss_hot the source cascode keeps 18 mV of the 50 mV over its saturation voltage
that the project asks for. The
input-branch source and its cascode have their gates filtered to VDD by MIM and by MOS
capacitors in an n-well on VDD, and a replica of the cascode's fingers takes the supply edge's
charge out of the fold node. The rows that are not met yet are listed in signoff/pending with
their reasons and best figures.

A noise and error model (opal_strip/model.py) fits the series white, 1/f and parallel densities
to the channel's noise at every corner and evaluates the ENC with the shape coefficients of the
channel's own weighting function. signoff runs it as a bench and holds it within 10 % of the
transistors' ENC. doc/datasheet.md is the reference manual.

## Results

The preamplifier core is drawn and extracted, and every channel figure below is taken with its
extracted netlist (Magic's extraction, its parallel fingers merged by layout/fingers.py), with
the other blocks simulated from their schematics. The table is spec/table.md as
`signoff run signoff/opal_strip.toml` wrote it on 2026-12-25 on a clean clone of commit 281ea77,
whose cells and benches are those of this commit. That run ended in SIGNOFF FAIL because its
signoff/pending still listed the start-up rows, which it met, and did not list the levels row;
the list was brought up to date from it. signoff words each status "on the schematic" because
the configuration is of kind models. On the same clone signoff/preamp.toml, the drawn core
alone, ended in SIGNOFF PASS with DRC clean, LVS matched and its layout fault caught. Only
SIGNOFF PASS is signed off. Rows that are not met stand in signoff/pending with their reasons:
the supply step at 1.08 V and 85 C (ss_hot, and with typical and fast transistors), the levels
row at ss_hot, the input device's noise share, one planted fault, and the crossings and mismatch
records.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| equivalent noise charge at 10 pF and 25 ns, extracted core: .noise integrated at the shaper output over the peak response to one electron | at most 1000 | 782.12 | e rms | ff_hot | 641.17 | 782.12 | met on the schematic |
| stretch goal, extracted core, typical corner | at most 750 | 694.65 | e rms | tt | 694.65 | 694.65 | met on the schematic (stretch) |
| peaking time, 25 ns within 25% | at least 18.75, at most 31.25 | 29.786 | ns | ss_cold | 20.875 | 29.786 | met on the schematic |
| gain at the shaper output, 20 mV/fC within 20% | at least 16, at most 24 | 22.155 | mV/fC | ff_cold | 19.339 | 22.155 | met on the schematic |
| integral nonlinearity over 0 to 16 fC, as a share of full scale | at most 2 | 0.11781 | % | ff_hot | 0.028538 | 0.11781 | met on the schematic |
| shaper output moved by a 20 mV supply step with 1 ns edges (5 mV is 0.25 fC) | at most 5 | 7.9813 | mV | ss_hot | 3.678 | 7.9813 | missed on the schematic |
| after 16 fC, distance from baseline 175 ns after the charge arrives, as a share of the peak | at most 2 | 0.19383 | % | ff_cold | 0.035682 | 0.19383 | met on the schematic |
| the same over fixed-seed mismatch samples, since the pole-zero cancellation rests on matching | at most 2 | 0.47821 | % | tt sample 1 | 0.037392 | 0.47821 | met on the schematic |
| whole channel, idle | at most 4 | 3.6124 | mW | tt | 3.6124 | 3.6124 | met on the schematic |
| whole channel on transistors: every hit's peak at the comparator input over its charge | at least 16, at most 24 | 17.967 | mV/fC | tt | 17.967 | 18.038 | met on the schematic |
| whole channel on transistors at every corner | at least 16, at most 24 | 16.556 | mV/fC | ss_hot | 16.556 | 19.344 | met on the schematic |
| phase margin of every feedback loop | at least 45 | 56.737 | deg | ff_cold | 56.737 | 110.68 | met on the schematic |
| self-biased generator: time from the supply reaching 90% until the channel's current settles | at most 10 | 5.7355 | us | ss_hot | 0 | 5.7355 | met on the schematic |
| model ENC against transistor ENC at each corner | at most 10 | 1.1673 | % | ss_hot | 0.96672 | 1.1673 | met on the schematic |
| ENC at the chosen input width over the minimum of a width sweep at fixed input-branch current | at most 3 | 0 | % | tt | 0 | 0 | met on the schematic |
| every preamplifier core device's Vds over its own saturation voltage (the source cascode 50 mV over it) and every amplifier output's distance to the rails, idle and at the 16 fC peak (the project's own row) | at least 0 | -31.84 | mV | ss_hot | -31.84 | 712.05 | missed on the schematic |
| time from the end of the supply ramp until the comparator input stays within 1 mV of its idle level, every start-up branch off (the project's own row) | at most 10 | 9.863 | us | ss_hot | 0 | 9.863 | met on the schematic |
| the input device's share of the output noise power (the project's own row) | at least 50 | 21.723 | % | ss_cold | 21.723 | 23.109 | missed on the schematic |
| the preamplifier's mid-band loop gain A0·Cf/Ctot at 10 pF | at least 50 | 134.13 |  | ff_hot | 134.13 | 218.39 | met on the schematic |

## Set-up and use

The project needs the `signoff` tool (installed on the machine, see `signoff help`), ngspice 45,
Magic and netgen for extraction (called through `signoff extract`), make, Python 3.11 and the
IHP SG13G2 kit under `$PDK_ROOT` (default /opt/pdk). On a fresh machine each of these two
commands installs the pinned Python packages first and builds what it needs:

| command | what it does |
|---|---|
| `make main` | draws and extracts the preamplifier core, then runs the pulse and noise benches at the typical corner and prints each row's status; it ends with status 0 when the benches ran, with a missed row printed as missed, and fails when a bench could not run |
| `make test` | runs the measurement, layout-rule and extraction tests |

Other targets:

| target | what it does |
|---|---|
| `make tables` | writes the gm/ID, fT and intrinsic-gain tables (doc/gmid_tables.md) |
| `make layout` | draws the preamplifier core into build/gds/preamp_core.gds |
| `make rules` | the project's own latch-up (LU.b) and wide-metal spacing checks on the drawn core |
| `make extract` | extracts the core with Magic through signoff and merges its parallel fingers |
| `make signoff` | runs the whole sign-off of the channel |
| `make crossings` | runs start-up, stability, supply, pulse and levels on the extracted core at the crossings of process, passives, supply and temperature and writes doc/crossings.md |
| `make mismatch` | runs the settling, channel and pulse benches on the extracted core over 16 fixed seeds at tt, ss_hot and ff_cold, and the levels bench at ss_hot and ff_hot, and writes doc/mismatch.md |
| `make supply-budget` | runs the supply bench at every corner on the whole channel and on copies with one mechanism at a time made ideal or removed (the fold-charge replica), and writes doc/supply_budget.md; `python3 -m opal_strip.supply_budget --schematic` does the same on the core's schematic |
| `make linearity-long` | runs 1 to 16 fC in 1 fC steps on the extracted core at every corner and writes doc/linearity.md and doc/linearity.png |
| `make spectra` | runs the noise from 1 Hz to 10 GHz on the extracted core at every corner and writes doc/spectra.md and doc/noise_spectrum.png |
| `make currents` | reads the main branch currents at the operating point at every corner on the extracted core and writes doc/currents.md |
| `make model-record` | fits the noise model at every corner on the extracted core, sets its gain, peaking time, ENC and supply-charge predictions beside transistor points at 2 to 20 pF and two shaper time scales, finds its input-width optimum beside the width sweep's, and writes doc/model.md |

`python3 -m opal_strip.bench BENCH CORNER FOLDER` runs one bench at one corner or crossing outside
signoff, on the core's schematic unless `--extracted` is given, and prints its figures.

CI runs `bash .ci/run`, which installs the packages, builds the tables, runs the tests, draws,
checks and extracts the core, and runs `signoff run` on signoff/opal_strip.toml and
signoff/preamp.toml.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | one SPICE subcircuit a block: bias, preamp_core (drawn), preamp_bias, amp, follower, and the levels preamp, lowpass1, lowpass2 and channel |
| layout/ | the core's gdstk script, its rule checks, the finger merge and the picture |
| benches/ | ngspice testbenches and the detector model |
| opal_strip/ | measurements, sizing tables, the noise and error model with its bench and record, the width sweep, the transistor points, the crossings and mismatch runs |
| tests/ | pytest cases, their inputs in tests/cases/, planted faults in tests/faults/ |
| signoff/ | the signoff configurations, the locked limits and the pending list |
| doc/ | datasheet, design review, gm/ID tables, the model, crossings, mismatch and other long records, design notes |
