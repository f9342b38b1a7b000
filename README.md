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

The full table, with every row at every corner and the run behind each figure, is in the datasheet (`doc/datasheet.rst`). The figures below are from the schematic (every block as transistors with junction areas; estimated wire loads everywhere except inside the adder, see below) or from the model where the row says so. Unless a line names another run, they come from the CI run of commit 3c2f702 on a clean clone with an empty HOME: `.ci/run`, which calls `make test` and so `signoff run signoff/ranzo.toml` and `signoff run signoff/adder.toml`, on an 8-core machine. Both printed SIGNOFF OPEN. Every planted fault was caught, and what failed is on the pending list: the residual offset, and the extracted adder's settling at ss_hot. Corners are tt (1.8 V, 27 C), ss_hot (1.62 V, 125 C, high R and C), ss_cold (1.62 V, -40 C, high R and C) and ff_cold (1.98 V, -40 C, low R and C). Every miss stands in `signoff/pending` with its reason.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| Conversion, 128 clocks, +10 / -10 mT (% of full scale) | within 1.5 | -0.12 / +0.11 | -0.04 / +0.05 | -0.09 / +0.06 | -0.12 / +0.09 |
| Residual offset, 12 mismatch samples at tt (uT) | within 300 at 3 sigma | **no figure: 2 of 12 samples gave none; the other 10 give mean 50.8, sigma 159.9, so 531** | | | |
| Gain ratio against tt at 27 C (%) | within 0.3 | 0.000 | +0.093 | +0.047 | -0.037 |
| Test-mode code at zero field (% of the quarter-scale code) | within 3 | -0.02 | +0.19 | -0.06 | -0.08 |
| Input-referred noise over 1 kHz, estimate from .noise plus kT/C (uT rms) | at most 200 | 190.3 | | | |
| Adder settling to 0.01% (ns) | at most 450 | 209 | 286 | 211 | 150 |
| Subtractor settling to 0.01% (ns) | (printed beside the adder) | 326 | 449 | 349 | 237 |
| Supply power, coil excluded (mW) | at most 6 | 5.19 | | | |
| Least differential phase margin (deg) | at least 45 | 76.9 | 74.6 | 81.4 | 76.8 |
| Least common-mode phase margin (deg) | at least 45 | 72.8 | 69.0 | 78.9 | 71.2 |
| Bias settling after a supply ramp of 10 / 1 / 0.1 us (us) | at most 5 | 0 / 0.76 / 0.94 | 0 / 1.20 / 1.38 | 0 / 1.10 / 1.23 | 0 / 0.48 / 0.66 |
| Least control-edge margin in `channel` (ns) | at least 5 | 9.85 | 12.7 | 14.4 | 7.51 |
| Model code minus transistor code, +10 / -10 mT (% of full scale) | within 0.5 | +0.14 / -0.15 | +0.08 / -0.13 | +0.16 / -0.13 | +0.10 / -0.11 |
| Model code move with r_H swept 15% either way (% of the code) | within 0.3 | 0.069 | 0.12 | 0.004 | 0.004 |
| Model dynamic range over 1 kHz, stretch (dB) | at least 43 | **36.9** | **35.5** | **36.7** | **37.8** |
| Model gain drift from -40 to 125 C, stretch (ppm/C) | within 10 | -2.54 / +0.65 | -0.57 / +0.57, plates only | +1.02 / +0.21, plates only | -0.23 / +0.23, plates only |
| Controller's bench, failed checks | 0 | 0 | | | |
| Controller outputs unknown after reset | 0 | 0 | | | |
| Controller setup / hold slack, slow and fast corners, 5% derate (ns) | at least 0 | 447.9 / 0.29 | | | |
| Controller detailed-route violations | 0 | 0 | | | |

Figures in bold miss their row; the stretch rows gate nothing. The bias settling row judges supply ramps of 10, 1 and 0.1 us at every corner. Outside CI the bias also started from every ramp of 0.01 to 30 us on a grid of 990 cases over process, supply, temperature and R and C corners (doc/notes/bias-fast-ramp-ring.md). The commits after 3c2f702 change only documents, `signoff/pending`, comments in `circuits/bias.spice` and `benches/crossings.limits.toml`, and `benches/startup.py` and two test files, which now share existing helpers with no change in the figures (`signoff sim` of `startup` at ff_cold reads the same); the whole CI was not run again on them. Every whole-channel run also checks every decision: no D edge later than 50 ns after a strobe, no strobe unresolved when the comparator's window closes, the decision held by the integrator equal to the controller's capture, and no decision against a residue over 50 mV. None was found in any run above. The model's gain drift characterises the blocks again at -40 and 125 C only at tt; at the other corners only the plates move with temperature. The residual offset is the worse of mean plus and minus 3 sigma over 12 mismatch samples at tt, each reading 2 live bits. In two samples (2 and 10) both bits took the same decision, because the reworked start-up lets the first strobe decide on a live integration, so those samples give no figure and the row is not measured; its best figure so far is 407.8 uT (commit 5f0029e), after three recorded mends (`doc/offset_budget.rst`).

The comparator now decides once at the start of PH2 and holds its decision until the next strobe (doc/notes/comparator-decision-window.md), and the controller follows the plan's modes and limits (TEST and WSEL through two phase-2 flip-flops taken at a bit boundary, OVR of the window that DONE closes, saturated windows of 128 bits or more shorted once). `make sweep` at tt on commit ca0950c reads within 0.34% of full scale from -19 to +19 mT, and every one of its 144 decisions has the sign of the residue before it (`doc/transfer.rst`). The model runs inside every `channel` run from block characterisations made at the same corner (`model/README.md`), and reads about 0.13% of full scale above the transistors at tt for a reason not yet found (doc/notes/model-gain-gap.md).

Three planted faults stand in `signoff/ranzo.toml`, each a patch applied to a copy: `tests/faults/adder_ota_cc.patch` (12 pF of compensation in the adder's OTA in place of 2 pF) and `tests/faults/adder_pair_width.patch` (the adder OTA's input pair at W = 80 in place of 800), both aimed at `adder_settling`, and `tests/faults/logic_ovr_previous_window.patch` (OVR taken from the window before), aimed at `logic_bench`. In the CI run all three were caught in 270 s. The input-pair fault read 523.4 ns at ss_hot against 450. The input-pair fault also moves the model: run once outside CI at ss_hot and +10 mT, it took the characterised adder gain from 7.849 to 7.844, the model's code from 0.50032 to 0.50009 and its dynamic range from 35.33 to 35.29 dB (blocks characterised from the schematic of commit a3ed22c).

### The drawn adder

The adder is drawn by `layout/adder.py` (`make layout`) and signed off on its own by `signoff run signoff/adder.toml`. In the CI run of commit 3c2f702 it passed DRC in KLayout's deck and Magic's, LVS and capacitance-only extraction (170,736 um2, 7.5 pF of wiring), and its planted fault (`tests/faults/adder_array_map.patch`) was caught. Its checks took 161 s. Its settling row, on the extracted adder alone with its real loads, is met at three corners:

| Extracted adder | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| Settling to 0.01% (ns) | at most 450 | 243 | **no figure** | 418 | 173 |

At ss_hot the output held in the amplify phase drifts by 0.23 uV in its last microsecond, more than the bench allows, from leakage at 125 C and a 1.4 fF imbalance between the feedback plates' couplings. The floorplan, the matching and the figures are in `doc/adder_layout.rst`. The channel's own benches still simulate the adder's schematic, which is the LVS reference and so carries no estimated wire loads. Switching them to the extraction is pending, because its drawn fingers make every run slower.

### Run time

The CI run of commit 3c2f702 took 78.1 minutes on 8 cores and 504 CPU-minutes (user plus system time of `.ci/run`, which covers both sign-off runs, the unit tests and the smoke run). The whole is over its 200 CPU-minute budget, which stands in `signoff/pending` (`ci_cpu_minutes`). The longest path is the two `channel` runs at ff_cold, which started first and took 64 minutes each, the model beside them included, and the ff_cold `selftest` run (27 minutes) that could start only after them.

The table sums the wall-clock minutes of each run of the CI run, read from the times of the files in its run folders. With eight to eleven single-threaded runs on eight cores they are close to CPU-minutes.

| Bench | Runs | Minutes, summed | Longest run |
|---|---|---|---|
| `channel` (140 us, with the block characterisations and the model) | 8 | 289 | 64 (ff_cold) |
| `selftest` (75 us) | 4 | 67 | 27 (ff_cold) |
| `offset` (27 us, xtrtol 3) | 12 | 55 | 6 |
| `gain_ratio` (28 clocks, each corner beside its own tt reference) | 4 runs of 1 or 2 decks | 38 wall | 10 |
| `settling` (13 us), then twice more for the planted faults | 4 + 8 | 9 + 17 | 2 |
| `stability` | 4 | 14 | 5 |
| `noise`, `startup` (three supply ramps), `logic`, `flow` | 1, 4, 1, 1 | 1.3, 0.6, 0.4, 1.6 | |

`signoff run signoff/ranzo.toml` took 4239 s for its rows and 270 s for the faults.

## Using it

| Command | What it does |
|---|---|
| `make sim` | one whole-channel conversion at 10 mT at the typical corner, with the model beside it; the figures print on the terminal |
| `make test` | the unit tests, the controller's smoke run in Icarus, `signoff run signoff/ranzo.toml` and `signoff run signoff/adder.toml` |
| `make layout` | the adder's GDS in `build/layout/`, from `layout/adder.py` |
| `make BENCH CORNER=NAME` | one bench at one corner, for example `make settling CORNER=ss_hot` or `make logic` |
| `make flow` | the controller through the stock OpenROAD flow with its sign-off timing, in `build/flow` |
| `make crossings` | each block's short bench at the six crossing corners of `doc/crossings.rst`, outside CI |
| `make sweep` | `channel` at tt over nine fields from -19 to +19 mT, outside CI |
| `make plots RUN=FOLDER` | the datasheet's plots from a run folder, outside CI |
| `make review_imbalance`, `make review_field` | the two design-review cases of the plan's first finding |

`.ci/run` installs what the tests import and calls `make test`.

The project needs these tools on the path: ngspice 45 with its XSPICE code models and the Icarus shim for `d_cosim`, Icarus Verilog, Python 3 with NumPy (and matplotlib for the plots), a Python with the `klayout` module (`PYTHON_EXE`) for the layout, KLayout, Magic and Netgen for the adder's checks, Yosys with `read_slang`, OpenROAD and the OpenROAD flow scripts under `FLOW_HOME` for the controller's flow, and `signoff`, the project's sign-off command, with the SKY130 PDK under `PDK_ROOT`. Only a run of `signoff` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands on the pending list in `signoff/pending`, which CI prints.

## Layout of the tree

| Path | Contents |
|---|---|
| `circuits/` | one hand-written SPICE subcircuit per block; `ranzo.spice` only instantiates them |
| `layout/` | the adder's layout script and the script that draws its picture |
| `rtl/ranzo_ctrl.sv` | the controller, co-simulated in every whole-channel deck through `d_cosim` |
| `model/` | the real-number model of the channel around the same controller |
| `flow/` | the controller's configuration, constraints and driver for the stock OpenROAD flow |
| `benches/` | ngspice decks, the bench plate and coil, the command benches and measurement scripts, the block characterisations that feed the model, and the crossing corners |
| `signoff/` | the sign-off configuration, the copy of the locked limits and the pending list |
| `tests/` | unit tests of the measurement code, the controller's smoke run, its self-checking bench and reset test, and the planted faults; `tests/cases/` holds the inputs we wrote |
| `doc/` | the datasheet and its plot script, the design review table, the offset budget, the crossing runs, the transfer curve and one note per design failure met |
