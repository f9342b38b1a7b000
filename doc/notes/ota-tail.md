# OTA tail headroom

The first tails were VBN mirrors (L = 1, 5 uA per um). Such a device needs about 0.25 V across it, and the NMOS pair leaves only 0.1 to 0.25 V at the tail with its inputs at VCMI (0.81 to 0.99 V). In the settling deck at tt the tail of `ota_add` sat at 0.12 V. A small common-mode dip of the summing nodes at the start of PH2 then cut the tail current, the first-stage nodes rose and the outputs went to VSS.

Each OTA now has its own tail diode (`m_tb_diode`, fed with 10 uA from a VBP mirror) running at 0.5 uA/um in weak inversion, and the tail copies it at the same density. The tail then stays in saturation down to about 0.09 V, which is what the pair leaves at ss_cold. The tails are also long (L = 2 for the adder and subtractor, 4 for the integrator) to keep their output conductance low, see `ota-cm-loop.md`. The deck was `benches/settling.sp` at tt.
