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

The figures below are from the schematic (every block as transistors with junction areas and estimated wire loads). Unless a line names another run, they come from the CI run of commit 18b84c9 on a clean clone: `.ci/run`, which calls `make test` and so `signoff run signoff/ranzo.toml`, on an 8-core machine. Corners are tt (1.8 V, 27 C), ss_hot (1.62 V, 125 C, high R and C), ss_cold (1.62 V, -40 C, high R and C) and ff_cold (1.98 V, -40 C, low R and C). Every miss stands in `signoff/pending` with its reason.

The adder is drawn by `layout/adder.py` (`make layout`) and signed off on its own by `signoff run signoff/adder.toml`: no DRC errors in KLayout's deck or Magic's, an LVS match, and extracted settling of 243, 417 and 173 ns at tt, ss_cold and ff_cold (commit eff99b0). At ss_hot its held output drifts past what the bench allows, which stands in `signoff/pending`. The floorplan, the matching and the figures are in `doc/adder_layout.rst`.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| Conversion, 128 clocks, +10 / -10 mT (% of full scale) | within 1.5 | **-1.66** / +0.51 | -0.34 / +0.32 | -0.76 / +0.45 | not finished in 30 min |
| Residual offset, 12 mismatch samples at tt (uT) | mean plus 3 sigma within 300 | **mean 85.1, sigma 207.3, so 707.1** | | | |
| Gain ratio against tt at 27 C (%) | within 0.3 | 0.000 | +0.090 | +0.047 | -0.036 |
| Test-mode code at zero field (% of the quarter-scale code) | within 3 | -0.35 | -0.61 | -1.35 | -0.24 |
| Input-referred noise over 1 kHz, estimate from .noise plus kT/C (uT rms) | at most 200 | 190.2 | | | |
| Adder settling to 0.01% (ns) | at most 450 | 202 | 280 | 203 | 146 |
| Subtractor settling to 0.01% (ns) | (printed beside the adder) | 318 | 440 | 339 | 232 |
| Supply power, coil excluded (mW) | at most 6 | 5.26 | | | |
| Least differential phase margin (deg) | at least 45 | 76.9 | 74.8 | 81.6 | 76.8 |
| Least common-mode phase margin (deg) | at least 45 | 72.0 | 63.1 | 78.8 | 71.2 |
| `ota_int` DC gain (dB) | 80 at ss_hot | 99.1 | 94.8 | 100.5 | 100.9 |
| Bias settling after the supply ramp (us) | at most 5 | 0 | 0 | 0 | 0 |
| Least VDD - V(ICOIL) in start-up (V) | above 0 | 1.56 | 1.29 | 1.38 | 1.81 |
| Least control-edge margin in `channel` (ns) | at least 5 | 9.2 | 12.2 | 14.0 | 7.4 in `selftest`; `channel` not finished |

Figures in bold miss their row. The residual offset is the sample standard deviation over the 12 samples; each sample reads 2 live bits. The planted fault (`tests/faults/adder_ota_cc.patch`, 12 pF of compensation in the adder's OTA in place of 2 pF) settles in 1384 ns at tt on a patched copy (`signoff sim`, commit 08b75c1), and the CI run's fault check caught it (1 of 1 faults, 194 s).

The whole-channel runs at ff_cold cost about twice as much per clock edge as at tt, because every gate of the digital side switches faster, so they do not finish within the bench's 30 minutes (doc/notes/channel-ff-cold-edge-cost.md). At ss_hot a whole-channel run used to stall on stale KLU pivots; the harness now sets `pivrel=0.1`, and ss_hot runs as fast as tt (doc/notes/channel-ss-hot-solver-pivots.md). The conversion at tt and +10 mT misses because its first bit after the integrator's reset reads 6.4 mV off, which looks numerical and is not yet explained (doc/notes/channel-first-bit-tt.md). The code's absolute gain from the two fields, per corner, is in `doc/transfer.rst`; it is low by 0.7 to 1.3%, against a budget of 0.75%. The residual offset's budget by mechanism is in `doc/offset_budget.rst`, and the short benches at four crossing corners are in `doc/crossings.rst`, where the adder and subtractor OTAs fail at ss, -40 C, 1.62 V with low R and C.

### Run time

The CI run took 61.6 minutes on 8 cores and 382 CPU-minutes (user plus system time of `.ci/run`, of which the unit tests and the smoke run take well under one), with the `spec` group at 3491 s and the fault at 194 s. Two whole-channel runs at ff_cold reached the bench's time limit and count in full.

| Bench | Runs in a whole run | CPU-minutes in a whole run, at tt rates |
|---|---|---|
| `channel` (140 us) | 8 | about 155, more at ff_cold, where each run stops at 30 min |
| `selftest` (75 us) | 4 | about 42 |
| `offset` (27 us, xtrtol 1) | 12 | about 80 |
| `gain_ratio` (28 clocks, each corner beside its own tt reference) | 7 | about 46 |
| `settling` (13 us), and again for the planted fault | 4 + 4 | about 32 |
| `stability` | 4 | 9 |
| `noise` | 1 | 1.4 |
| `startup` | 4 | 0.5 |

The per-bench figures are from single runs at tt measured with `rusage` (doc/notes/channel-cpu-levers.md), scaled by the number of runs; `offset` takes 1.75 times its former cost since it runs at xtrtol 1. One 140 us whole-channel run takes about 19 CPU-minutes at tt against the 8 that the plan asks for, and the whole run is over its 200 CPU-minute budget, which stands in `signoff/pending`.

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
