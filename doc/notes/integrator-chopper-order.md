# Integrator: chopper order inside the latch window (offset mend 1)

The integrator drove its input and output choppers from one break-before-make pair, and the sign switches of the five cells changed in the same fraction of a nanosecond. When the output chopper broke, the charge of its switches (which depends on the two output voltages, so on the residue) kicked the summing nodes while the OTA's input gates were still on them. The gates then left with part of that kick, and the cells' mid nodes crossed to the other summing node with more of it. The result is a loss at each ICH change that follows the residue and makes the 2-bit offset depend on the order of its decisions (see the note on the decision order).

We now open the input chopper first, swap the output chopper about 1 ns later, and close the input chopper after the output has closed. The sign switches move before the output chopper breaks, so they cross while the summing nodes are still at rest. A saved run at tt shows the sequence as intended: sign switches at 0.5 to 0.6 ns after the window opens, input chopper open at 0.5 ns, output chopper open at 1.6 ns and closed at 1.8 ns, input chopper closed at 2.0 ns, all about 2 ns before PH2 falls. The summing nodes now hold a 0.4 mV kick from the output switches while they are floating, and the loop removes it after the input closes.

| Run (schematic, tt) | Before (da4779e) | After (5f0029e) |
|---|---|---|
| Mismatch off, first decision 1 / 0 (scratch deck) | +61.6 / -64.7 uT | +39.3 / -34.2 uT |
| 12 samples, mean | 85.1 uT (CI run of 18b84c9) | 91.8 uT |
| 12 samples, sigma | 207.3 uT | 105.3 uT |
| 12 samples, mean plus 3 sigma | 707.1 uT | 407.8 uT |

The 12-sample figure is from `signoff sim signoff/ranzo.toml offset --corner tt -j 3` on commit 5f0029e, which took 75.9 CPU-minutes (27.4 minutes on three cores). The added devices shift the mismatch draws of every later device, so a sample number names a different draw before and after, and only the statistics compare.

The change halves the sigma and leaves the mean where it was. The row still misses, by 108 uT.

The change is kept. The other benches of 5f0029e, schematic, against the committed figures:

| Bench | tt | ss_cold | Committed (tt / ss_cold) |
|---|---|---|---|
| `settling`, adder / subtractor to 0.01% | 202.1 / 318.0 ns | 202.7 / 339.2 ns | 202 / 318, 203 / 339 ns |
| `stability`, least differential / common-mode margin | 76.93 / 71.96 deg | 81.56 / 78.75 deg | 76.9 / 72.0, 81.6 / 78.8 deg |
| `stability`, `ota_int` DC gain | 99.05 dB | 100.5 dB | 99.1, 100.5 dB |
| `startup`, bias settling / least VDD - V(ICOIL) | 0 us / 1.562 V | 0 us / 1.378 V | 0 / 1.56, 0 / 1.38 |
| `channel` at +10 mT | -0.133% | (not run) | -1.66% (CI run of 18b84c9) |

The short benches ran as `signoff sim signoff/ranzo.toml settling stability startup --corner tt,ss_cold -j 2` (11.9 CPU-minutes), and the channel as `signoff sim signoff/ranzo.toml channel --corner tt --at bfield_mt=10` (16.4 CPU-minutes). Every decision of that channel run has the sign of the residue before it, its first bit moved -21.2 mV like the other bits with d = 1, and the residue drifts by -0.3 mV over four bits where the runs of the old integrator drifted by -0.6 to -0.9 mV, because the same loss also pulled every step toward zero.
