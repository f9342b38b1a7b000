# bias: second operating point with MP4 in triode

The first core used a short error device (MN2, W=2 L=1) together with a high-density MN1 (W=1 L=2 or L=4). At tt, ss_hot and ff_cold the operating point came up with `ref` near VDD, MP4 in triode and about 80 uA in every mirror.

The loop has a second stable state whenever MN2 can pull more current than MN1 sinks with its gate near VDD. MN1 was made weak on purpose so that its VGS tracks the resistor's temperature coefficient, so a strong MN2 won.

We made MN2 long (W=1 L=4), which limits its current near the rail below what MN1 sinks there. The operating point then lands on the 10 uA state at all four corners. The deck was a DC operating point of `bias` with one `plate_source` into 4.1 kOhm and a VBN and a VBP mirror, run at tt, ss_cold, ss_hot and ff_cold.
