# plate_source: plate current spread over corners

The plate current is 250 uA at tt but moves from -15% (ss_hot) to +15% (ff_cold), against a goal of a few percent. It follows the bias reference, which is VGS / R with a high_po resistor whose sheet resistance moves by 14% between the res corners. MN1 is biased where VGS / R1 has almost no temperature slope, so what is left is mostly the resistor corner.

Only a trimmed or external reference can do better. The conversion does not depend on the plate current, and headroom still holds at ss_cold (lowest supply) and at ff_cold (highest current), so we kept this design and record the spread.

| Corner | Plate current (uA) |
|---|---|
| tt | 250.0 |
| ss_cold | 223.6 |
| ss_hot | 213.8 |
| ff_cold | 288.6 |

These are the final plate currents of `benches/startup.sp` (bench plate, A to C).
