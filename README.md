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

The figures below are from the schematic (every block as transistors with junction areas; estimated wire loads everywhere except inside the adder, see below). Unless a line names another run, they come from the CI run of commit c62e00b on a clean clone with an empty HOME: `.ci/run`, which calls `make test` and so `signoff run signoff/ranzo.toml` and `signoff run signoff/adder.toml`, on an 8-core machine. Both printed SIGNOFF OPEN. Corners are tt (1.8 V, 27 C), ss_hot (1.62 V, 125 C, high R and C), ss_cold (1.62 V, -40 C, high R and C) and ff_cold (1.98 V, -40 C, low R and C). Every miss stands in `signoff/pending` with its reason.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| Conversion, 128 clocks, +10 / -10 mT (% of full scale) | within 1.5 | -0.17 / +0.16 | -0.21 / +0.24 (see below) | -0.12 / +0.07 | **not finished in 30 min** |
| Residual offset, 12 mismatch samples at tt (uT) | within 300 at 3 sigma | **mean -32.0, sigma 143.6, so 462.7** | | | |
| Gain ratio against tt at 27 C (%) | within 0.3 | 0.000 | +0.093 | +0.047 | -0.037 |
| Test-mode code at zero field (% of the quarter-scale code) | within 3 | -0.67 | -0.10 | -0.26 | +0.06 |
| Input-referred noise over 1 kHz, estimate from .noise plus kT/C (uT rms) | at most 200 | 190.3 | | | |
| Adder settling to 0.01% (ns) | at most 450 | 209 | 286 | 211 | 150 |
| Subtractor settling to 0.01% (ns) | (printed beside the adder) | 326 | 449 | 349 | 237 |
| Supply power, coil excluded (mW) | at most 6 | 5.18 | | | |
| Least differential phase margin (deg) | at least 45 | 76.9 | 74.6 | 81.4 | 76.8 |
| Least common-mode phase margin (deg) | at least 45 | 72.8 | 69.0 | 78.9 | 71.2 |
| `ota_int` DC gain (dB) | 80 at ss_hot | 99.2 | 95.1 | 100.6 | 101.0 |
| Bias settling after the supply ramp (us) | at most 5 | 0 | 0 | 0 | 0 |
| Least VDD - V(ICOIL) in start-up (V) | above 0 | 1.56 | 1.29 | 1.38 | 1.81 |
| Least control-edge margin (ns) | at least 5 | 9.7 | 11.9 | 14.3 | 7.4 in `selftest` |

Figures in bold miss their row. The residual offset is the worse of mean plus and minus 3 sigma, with the sample standard deviation over the 12 samples; each sample reads 2 live bits. Its best figure so far is 407.8 uT (commit 5f0029e), after three recorded mends (`doc/offset_budget.rst`). The planted fault (`tests/faults/adder_ota_cc.patch`, 12 pF of compensation in the adder's OTA in place of 2 pF) was caught by the CI run's fault check (1 of 1, 135 s).

In the CI run, the two `channel` runs at ss_hot finished but their measurement stopped on one time stamp that `wrdata` printed twice (doc/notes/conversion-repeated-time.md). The measurement now keeps the later point, and the ss_hot figures above are those two data files read again with the measurement of commit cb39530. That commit and the ones after it change only the measurement, its tests and documents.

The whole-channel runs at ff_cold do not finish within the bench's 30 minutes, because every switching gate takes about twice the Newton iterations there (doc/notes/channel-ff-cold-edge-cost.md). The code's absolute gain from the two fields is within its 0.75% budget at tt, ss_hot and ss_cold (`doc/transfer.rst`). The transfer curve at tt from `make sweep` (commit 7a739d7) is within 0.2% of full scale from -14.25 to +14.25 mT, but -19 mT reads +2.2% and -4.75 mT -0.97%, which stand in `signoff/pending`. The residual offset's budget by mechanism is in `doc/offset_budget.rst`. The short benches at four crossing corners are in `doc/crossings.rst`. Every row holds there except the adder's settling at ff, 125 C and 1.62 V, where leakage leaves no stable final value.

### The drawn adder

The adder is drawn by `layout/adder.py` (`make layout`) and signed off on its own by `signoff run signoff/adder.toml`. In the same CI run it passed DRC in KLayout's deck and Magic's, LVS and capacitance-only extraction (170,736 um2, 7.5 pF of wiring), and its planted fault (`tests/faults/adder_array_map.patch`) was caught. Its settling row, on the extracted adder alone with its real loads, is met at three corners:

| Extracted adder | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| Settling to 0.01% (ns) | at most 450 | 243 | **no figure** | 418 | 173 |

At ss_hot the output held in the amplify phase drifts by 0.23 uV in its last microsecond, more than the bench allows, from leakage at 125 C and a 1.4 fF imbalance between the feedback plates' couplings. The floorplan, the matching and the figures are in `doc/adder_layout.rst`. The channel's own benches still simulate the adder's schematic, which is the LVS reference and so carries no estimated wire loads. Switching them to the extraction is pending, because its drawn fingers make every run slower.

### Run time

The CI run took 61.7 minutes on 8 cores and 374 CPU-minutes (user plus system time of `.ci/run`, which covers both sign-off runs, the unit tests and the smoke run). `signoff run signoff/ranzo.toml` took 3460 s for its rows and 135 s for the fault; `signoff run signoff/adder.toml` took about 2 minutes. The whole is over its 200 CPU-minute budget, which stands in `signoff/pending`.

| Bench | Runs in a whole run | CPU-minutes in a whole run |
|---|---|---|
| `channel` (140 us) | 8 | about 100 at tt rates, plus 60 for the two ff_cold runs that stop at 30 min |
| `selftest` (75 us) | 4 | about 35 |
| `offset` (27 us, xtrtol 1) | 12 | about 76 |
| `gain_ratio` (28 clocks, each corner beside its own tt reference) | 7 | about 46 |
| `settling` (13 us), and again for the planted fault | 4 + 4 | about 20 |
| `stability` | 4 | 9 |
| `noise`, `startup` | 1, 4 | 2 |
| `signoff/adder.toml` | 4 | 7 |

The `channel` figure scales the 752 CPU-seconds of one tt run on commit 23c7dbc, the `offset` figure is the 75.9 CPU-minutes of a 12-sample run on commit 5f0029e, and the others come from single runs at tt measured with `rusage` (doc/notes/channel-cpu-levers.md), scaled by the number of runs. The adder's line is from one run of `signoff run signoff/adder.toml -j 2` on commit eff99b0.

## Using it

| Command | What it does |
|---|---|
| `make sim` | one whole-channel conversion at 10 mT at the typical corner; the figures print on the terminal and the code is in the run's `post.log` |
| `make test` | the unit tests, the controller's smoke run in Icarus, `signoff run signoff/ranzo.toml` and `signoff run signoff/adder.toml` |
| `make layout` | the adder's GDS in `build/layout/`, from `layout/adder.py` |
| `make BENCH CORNER=NAME` | one bench at one corner, for example `make settling CORNER=ss_hot` |
| `make crossings` | each block's short bench at the four crossing corners of `doc/crossings.rst`, outside CI |
| `make sweep` | `channel` at tt over nine fields from -19 to +19 mT, outside CI |
| `make review_imbalance`, `make review_field` | the two design-review cases of the plan's first finding |

`.ci/run` installs what the tests import and calls `make test`.

The project needs these tools on the path: ngspice 45 with its XSPICE code models and the Icarus shim for `d_cosim`, Icarus Verilog, Python 3 with NumPy, a Python with the `klayout` module (`PYTHON_EXE`) for the layout, KLayout, Magic and Netgen for the adder's checks, and `signoff`, the project's sign-off command, with the SKY130 PDK under `PDK_ROOT`. Only a run of `signoff` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands on the pending list in `signoff/pending`, which CI prints.

## Layout of the tree

| Path | Contents |
|---|---|
| `circuits/` | one hand-written SPICE subcircuit per block; `ranzo.spice` only instantiates them |
| `layout/` | the adder's layout script and the script that draws its picture |
| `rtl/ranzo_ctrl.sv` | the controller, co-simulated in every whole-channel deck through `d_cosim` |
| `benches/` | ngspice decks, the bench plate and coil, the measurement scripts they call, and the crossing corners |
| `signoff/` | the sign-off configuration, the copy of the locked limits and the pending list |
| `tests/` | unit tests of the measurement code, the controller's smoke run and the planted faults; `tests/cases/` holds the inputs we wrote |
| `doc/` | the design review table, the offset budget, the crossing runs, the transfer curve and one note per design failure met |
