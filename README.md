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
ground-referred gate, so a supply step hardly moves the current into the input device.

## Results

Every figure below is from the schematic (no block is drawn yet), from `signoff run
signoff/opal_strip.toml --only spec` of 2026-12-23 on this tree, as signoff wrote it to
spec/table.md. Only SIGNOFF PASS is signed off. Rows that are not met stand in signoff/pending
with their reasons.

RESULTS_TABLE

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
