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
              └──────────── 10 uA sinks from the constant-gm bias ────────────┘
```

Rf and the Rpz units are repeated instances of one linear-region NMOS on one gate voltage, taken
from a replica whose source sits at the input level, so the pole-zero cancellation follows
process, supply and temperature with no trim. Five Rpz units match five Cpz units. The output
sink and the folded cascode are gain-boosted, which holds A0·Cf/Ctot above 50 at every corner,
and the folded cascode's booster follows a ground-referred reference whose temperature
coefficient keeps room above the 16 fC peak and under the input-branch source. The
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
`signoff run signoff/opal_strip.toml` wrote it in the CI run (`bash .ci/run`) of 2026-12-24 on a
clean clone of commit e9cd338, which ended in SIGNOFF OPEN. signoff words each status "on the
schematic" because the configuration is of kind models. In the same run signoff/preamp.toml,
the drawn core alone, ended in SIGNOFF PASS with DRC clean, LVS matched and its layout fault
caught. Only SIGNOFF PASS is signed off. Rows that are not met stand in signoff/pending with
their reasons.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| equivalent noise charge at 10 pF and 25 ns, extracted core: .noise integrated at the shaper output over the peak response to one electron | at most 1000 | 677.71 | e rms | ff_hot | 571.09 | 677.71 | met on the schematic |
| stretch goal, extracted core, typical corner | at most 750 | 611.26 | e rms | tt | 611.26 | 611.26 | met on the schematic (stretch) |
| peaking time, 25 ns within 25% | at least 18.75, at most 31.25 | 19.451 | ns | ff_cold | 19.451 | 27.906 | met on the schematic |
| gain at the shaper output, 20 mV/fC within 20% | at least 16, at most 24 | 23.582 | mV/fC | ff_cold | 19.322 | 23.582 | met on the schematic |
| integral nonlinearity over 0 to 16 fC, as a share of full scale | at most 2 | 0.42365 | % | ff_hot | 0.04526 | 0.42365 | met on the schematic |
| shaper output moved by a 20 mV supply step with 1 ns edges (5 mV is 0.25 fC) | at most 5 | 59.107 | mV | ss_hot | 22.114 | 59.107 | missed on the schematic |
| after 16 fC, distance from baseline 175 ns after the charge arrives, as a share of the peak | at most 2 | 0.49091 | % | ss_hot | 0.05532 | 0.49091 | met on the schematic |
| the same over fixed-seed mismatch samples, since the pole-zero cancellation rests on matching | at most 2 | 0.55838 | % | tt sample 2 | 0.018204 | 0.55838 | met on the schematic |
| whole channel, idle | at most 4 | 3.8479 | mW | tt | 3.8479 | 3.8479 | met on the schematic |
| whole channel on transistors: every hit's peak at the comparator input over its charge | at least 16, at most 24 | 18.607 | mV/fC | tt | 18.607 | 18.733 | met on the schematic |
| whole channel on transistors at every corner | at least 16, at most 24 | 16.308 | mV/fC | ss_hot | 16.308 | 20.621 | met on the schematic |
| phase margin of every feedback loop | at least 45 | 52.62 | deg | ss_hot | 52.62 | 107.59 | met on the schematic |
| self-biased generator: time from the supply reaching 90% until the channel's current settles | at most 10 | 9.6955 | us | ss_hot | 0 | 9.6955 | met on the schematic |
| model ENC against transistor ENC at each corner | at most 10 | 1.0588 | % | ss_cold | 0.30899 | 1.0588 | met on the schematic |
| ENC at the chosen input width over the minimum of a width sweep at fixed input-branch current | at most 3 | 0.4336 | % | tt | 0.4336 | 0.4336 | met on the schematic |
| every listed node's distance to the edge of its window, idle and at the 16 fC peak (the project's own row) | at least 0 | 2.4848 | mV | ff_hot | 2.4848 | 805.61 | met on the schematic |
| time from the supply reaching 90% until the comparator input stays within 1 mV of its idle level, every start-up branch off (the project's own row) | at most 10 | 93.035 | us | ss_hot | 13.021 | 93.035 | missed on the schematic |
| the input device's share of the output noise power (the project's own row) | at least 50 | 24.827 | % | ss_hot | 24.827 | 27.129 | missed on the schematic |
| the preamplifier's mid-band loop gain A0·Cf/Ctot at 10 pF | at least 50 | 59.058 |  | ff_hot | 59.058 | 116.83 | met on the schematic |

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
