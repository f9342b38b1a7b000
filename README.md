# Ranzo

Ranzo is a ratiometric Hall-sensor readout IP on SKY130 for a contactless current-sensor chip. Two Hall plates are read with spinning current, a chopped switched-capacitor adder and subtractor form their sum and difference, and a first-order sigma-delta loop balances the sum, which carries the outside field B, against the difference, which carries the field of an on-chip reference coil. The bitstream density is therefore B / 20 mT whatever the plates' sensitivity and bias current, and the same coil lets a tester check the whole chain with no magnet.

```
 B, B_c        +----------+   +-------------+
 plate 1 ----->| spin     |-->| adder  (x8) |--> signal branch C_is --+
 (bench)       | matrix 1 | +>|             |                         v
               +----------+ | +-------------+                   +------------+   +------------+
 plate 2 ----->| spin     |-+>| subtr. (x8) |--> ref branch ----->| integrator |-->| comparator |--> d
 (bench)       | matrix 2 |-->|             |    C_ir = 4 C_is  |  (chopped) |   | StrongARM  |
               +----------+   +-------------+    sign d         +------------+   +------------+
   ^ 250 uA each (plate_source, bias)                                  ^  controls      |
 ICOIL 25 mA -> hbridge 1 -> hbridge 2 -> VSS    CLK -> clockgen -> phases, ranzo_ctrl <-+--> BS, COUNT
```

## Results

RESULTS_TABLE

## Using it

Two commands cover the normal work:

| Command | What it does |
|---|---|
| `make sim` | one whole-channel conversion at 10 mT at the typical corner, printing the code and the error |
| `make test` | the unit tests, the controller's smoke run in Icarus, and `signoff run` on every configuration in `signoff/` |

`make BENCH` runs one bench at one corner (`make settling CORNER=ss_hot`), and `make review_imbalance` and `make review_field` run the two design-review cases of the plan's first finding. `.ci/run` installs what the tests import and calls `make test`.

The project needs these tools on the path: ngspice 45 with its XSPICE code models and the Icarus shim for `d_cosim`, Icarus Verilog, Python 3 with NumPy, and `signoff`, the project's sign-off command, with the SKY130 PDK under `PDK_ROOT`. Only a run of `signoff` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands on the pending list in `signoff/pending`, which CI prints.

## Layout of the tree

| Path | Contents |
|---|---|
| `circuits/` | one hand-written SPICE subcircuit per block; `ranzo.spice` only instantiates them |
| `rtl/ranzo_ctrl.sv` | the controller, co-simulated in every whole-channel deck through `d_cosim` |
| `benches/` | ngspice decks, the bench plate and coil, and the measurement scripts they call |
| `signoff/` | the sign-off configuration, the copy of the locked limits and the pending list |
| `tests/` | unit tests of the measurement code and the controller's smoke run; `tests/cases/` holds the inputs we wrote |
| `doc/` | the design review table and one note per design failure met |
