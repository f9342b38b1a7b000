# Channel model

`ranzo_model.sv` is a real-number model of the Ranzo channel around the real controller, `rtl/ranzo_ctrl.sv`, so the model and the transistors run the same RTL. It takes one sample of both plates per clock, in the sequence of the controller, and carries the records that are too long for the transistors: the dynamic range, the code's sensitivity to the Hall factor and its drift over temperature. Compile it with the controller under Icarus 13 and `-g2012`.

```
iverilog -g2012 -o ranzo_model.vvp model/ranzo_model.sv model/ranzo_model_bench.sv rtl/ranzo_ctrl.sv
vvp -n ranzo_model.vvp +field_mt=10 +sens1=1.025 +sens2=0.975 +offset1_mt=10 +offset2_mt=-7
```

## Ports

| Port | Direction | Description |
|---|---|---|
| `clk` | in | 1 MHz, high is phase 1; the model derives non-overlapping `ph1` and `ph2` with 5 ns gaps |
| `rst_n` | in | active-low reset of the controller |
| `test` | in | test mode, taken at a bit boundary |
| `wsel[1:0]` | in | window of 16, 128, 1024 or 8192 bits |
| `field_mt` | in, `real` | outside field B in mT, read at the end of every phase 1 |
| `bs`, `bs_valid` | out | bitstream |
| `done`, `ovr`, `count[13:0]` | out | window end, saturated window, ones in the last window |
| `residue_v` | out, `real` | integrator output, differential, in V |

## How a sample is formed

Each plate gives `I S_I sens B_plate + s I S_I0 offset`, with S_I = G r_H / (q N_D t), r_H rising 0.1 %/C from 27 C and scaled by `rh_scale`, and S_I0 the same at 27 C with no scale, because the bridge offset is resistive. The spin sign s is +, -, -, + over the spin order 0, 90, 270 and 180 degrees. The coil adds `c 0.2 mT/mA x 25 mA` to the first plate and subtracts it from the second, except in test mode, where the second segment is bypassed.

At the end of phase 1 the adder takes `ch (V1 + V2)` and the subtractor `ch (V1 - V2)`, each keeping the settling fraction of its previous sample, then applies its gain, output offset and seeded noise. In the next phase 1 the integrator adds `C_is/C_I` of the adder output with sign SS and takes `4 C_is/C_I` of the subtractor output with the signs SR and d. It leaks a fraction each clock, loses a fraction and gains a fixed step at each ICH change, and is clamped at its swing. IRST is set at the rising edge of phase 1 and lasts one clock, so the model takes each integration at the rising edge of phase 1 and dumps the residue at the falling edge while IRST is high. A short then erases exactly the integration of the phase 1 it covers, and the start-up short leaves one live integration before the first strobe.

A strobe is STBEN high and IRST low at the rising edge of phase 2, and the comparator decides on the residue plus its offset 30 ns later. The controller also holds STBEN high in reset, and there the comparator clears D to 0. A short with STBEN low (after a saturated window or a TEST or WSEL change) keeps the last decision, which the controller captured at the rising edge of phase 1 after the strobe.

## Parameters

Every parameter is a plusarg read at time 0 (`+name=value`). The defaults are the design values and make the ideal model.

| Parameter | Default | Source at a corner |
|---|---|---|
| `hall_g`, `hall_rh`, `donor_cm3`, `thickness_um` | 0.9, 1.2, 2e17, 0.5 | bench plate |
| `rh_scale`, `rh_tc_per_c`, `temperature_c` | 1, 1e-3, 27 | swept by the figures |
| `plate1_ua`, `plate2_ua` | 250 | `plate` run of `benches/characterise.py` |
| `sens1`, `sens2`, `offset1_mt`, `offset2_mt` | 1, 1, 0, 0 | the whole-channel deck's 1.025, 0.975, 10, -7 |
| `coil_mt_per_ma`, `icoil_ma` | 0.2, 25 | bench coil |
| `adder_gain`, `adder_offset_mv`, `adder_settle` | 8, 0, 0 | `amplifiers` run |
| `sub_gain`, `sub_offset_mv`, `sub_settle` | 8, 0, 0 | `amplifiers` run |
| `adder_noise_uv`, `sub_noise_uv` | 0 | rms per sample at the output, from the `noise` bench's estimate |
| `cis_pf`, `cint_pf`, `int_ratio` | 1, 1, 4 | `integrator` run |
| `int_leak`, `int_loss`, `int_change_mv` | 0 | `integrator` run |
| `int_swing_v` | 1 | design |
| `comp_offset_mv` | 0 | `comparator` run |
| `seed` | 1 | fixed |

`ranzo_model_bench.sv` drives the model as the whole-channel deck drives the transistors: the first rising clock edge at 0.5 us, reset released at 2.7 us, and `+clocks` clocks (139 by default). It prints one line per strobe with the residue just before it, the decision and whether the next bit is shorted, so `benches/model.py` reads count plus residue over the same 16 live bits from 11 us to 139 us as `benches/conversion.py` does on the transistors.

## Figures

`benches/model.py` gives the model's figures beside a whole-channel run, with the blocks characterised at the run's own corner by `benches/characterise.py`.

| Figure | How it is taken |
|---|---|
| `model_agreement_pct` | model code minus transistor code, both count plus residue over the same 16 bits, in % of full scale |
| `model_rh_shift_pct` | largest move of the model's code, in % of the code, with r_H scaled by 0.85 and by 1.15 |
| `model_dynamic_range_db` | power of a full-scale sine (20 mT amplitude, code 1) against the bitstream's noise in 1 kHz at zero field, from 65536 bits with the noise bench's per-sample estimate injected at the adder and subtractor outputs |
| `model_gain_drift_ppm` | code gain at 125 C minus that at -40 C, over their mean and 165 C |

The noise is an estimate from `.noise` plus kT/C, because ngspice has no periodic noise analysis, and the dynamic range inherits that. Unless the blocks are characterised again at -40 C and 125 C (`drift_blocks`), the gain drift moves only the plates with temperature, which the ratiometric loop cancels almost exactly.
