# opal-strip

opal-strip is one readout channel for the silicon microstrip tracker of a high-luminosity
collider, built at transistor level in IHP SG13G2 on sg13_lv devices at 1.2 V. A charge-sensitive
preamplifier with a linear-region MOS reset integrates the strip's charge on a 100 fF MIM
capacitor. A pole-zero network of matched MOS units removes the reset tail, two active RC
low-pass stages complete a CR-RC² shaper with a 25 ns peaking time, and an NMOS source follower
drives the 100 fF comparator input. A self-biased constant-gm generator with a start-up circuit
biases every block.

```
 strip ──┬── preamp ──── pz ──── Rd ──> lowpass 1 ──> lowpass 2 ──> follower ──> comparator
  10 pF ─┘  Cf ∥ Rf   Cpz ∥ Rpz          (inverting)    (inverting)    NMOS        (100 fF)
  1 nA        ^ start-up switches             ^ level sinks
              └──────────── 10 uA sinks from the constant-gm bias ────────────┘
```

Two techniques set the design apart. Rf and the Rpz units are repeated instances of one
linear-region NMOS on one gate voltage, taken from a replica whose source sits at the input
level, so the cancellation follows process, supply and temperature with no trim. The input-branch
source has its gates filtered to VDD and its folded cascode sits in its own n-well with a
ground-referred gate, to keep a supply step from moving the current into the input device. The
supply-step row is not met yet, and signoff/pending gives the reason.

## Results

Every figure below is from the schematic, since no block is drawn yet. The table is
spec/table.md as `signoff run signoff/opal_strip.toml` wrote it in the CI run of 2026-12-23 on a
clean clone of this tree, which ended in SIGNOFF OPEN. Only SIGNOFF PASS is signed off. Rows that
are not met stand in signoff/pending with their reasons.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| equivalent noise charge at 10 pF and 25 ns, extracted core: .noise integrated at the shaper output over the peak response to one electron | at most 1000 | 965.29 | e rms | ss_hot | 745.79 | 965.29 | met on the schematic |
| stretch goal, extracted core, typical corner | at most 750 | 816.78 | e rms | tt | 816.78 | 816.78 | missed on the schematic (stretch) |
| peaking time, 25 ns within 25% | at least 18.75, at most 31.25 | 19.803 | ns | ff_cold | 19.803 | 28.395 | met on the schematic |
| gain at the shaper output, 20 mV/fC within 20% | at least 16, at most 24 | 23.279 | mV/fC | ff_cold | 18.704 | 23.279 | met on the schematic |
| integral nonlinearity over 0 to 16 fC, as a share of full scale | at most 2 | 0.82054 | % | ff_cold | 0.26854 | 0.82054 | met on the schematic |
| shaper output moved by a 20 mV supply step with 1 ns edges (5 mV is 0.25 fC) | at most 5 | 81.876 | mV | ss_hot | 30.717 | 81.876 | missed on the schematic |
| after 16 fC, distance from baseline 175 ns after the charge arrives, as a share of the peak | at most 2 | 1.9713 | % | ss_hot | 0.49973 | 1.9713 | met on the schematic |
| the same over fixed-seed mismatch samples, since the pole-zero cancellation rests on matching | at most 2 | 1.1153 | % | tt sample 15 | 0.22015 | 1.1153 | met on the schematic |
| whole channel, idle | at most 4 | 3.6375 | mW | tt | 3.6375 | 3.6375 | met on the schematic |
| whole channel on transistors: every hit's peak at the comparator input over its charge | at least 16, at most 24 | 18.528 | mV/fC | tt | 18.528 | 18.956 | met on the schematic |
| whole channel on transistors at every corner | at least 16, at most 24 | 15.474 | mV/fC | ss_hot | 15.474 | 20.477 | missed on the schematic |
| phase margin of every feedback loop | at least 45 | 61.484 | deg | ff_cold | 61.484 | 123.78 | met on the schematic |
| self-biased generator: time from the supply reaching 90% until the channel's current settles | at most 10 | 8.9533 | us | ss_cold | 0 | 8.9533 | met on the schematic |
| model ENC against transistor ENC at each corner | at most 10 |  | % |  |  |  | not measured |
| ENC at the chosen input width over the minimum of a width sweep at fixed input-branch current | at most 3 | 0 | % | tt | 0 | 0 | met on the schematic |
| every listed node's distance to the edge of its window, idle and at the 16 fC peak (the project's own row) | at least 0 | -0.47981 | mV | ff_cold | -0.47981 | 845.1 | missed on the schematic |

## Set-up and use

The project needs the `signoff` tool (installed on the machine, see `signoff help`), ngspice 45,
make, Python 3.11 and the IHP SG13G2 kit under `$PDK_ROOT` (default /opt/pdk). On a fresh machine,
each of these commands installs the pinned Python packages first:

| command | what it does |
|---|---|
| `make main` | runs the channel at the typical corner and prints gain, peaking time and ENC |
| `make test` | runs the measurement tests |

Other targets: `make tables` writes the gm/ID, fT and intrinsic-gain tables (doc/gmid_tables.md),
`make signoff` runs the whole sign-off, and `make crossings` runs the pulse bench at the
crossings of process, passives, supply and temperature outside signoff. CI runs `bash .ci/run`.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | one SPICE subcircuit a block: bias, preamp, amp, follower, and the levels lowpass1, lowpass2 and channel |
| benches/ | ngspice testbenches and the detector model |
| opal_strip/ | measurements, sizing tables, the width sweep and the crossings run |
| tests/ | pytest cases, their inputs in tests/cases/, planted faults in tests/faults/ |
| signoff/ | the signoff configuration, the locked limits and the pending list |
| doc/ | datasheet, design review, gm/ID tables and design notes |
