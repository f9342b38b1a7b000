# Model: the code reads about 0.13% of full scale above the transistors

The model takes every block's gain, offset, settling and the integrator's ratio from short characterisations at the corner, and still reads a larger code than the whole channel on transistors. At tt and +10 mT the blocks characterised on the present circuits give a model code of 0.50010, where the transistors read 0.49875 (`signoff sim`, commit ca0950c), so the agreement figure is +0.135% of full scale against the row's 0.5%. The first model runs, on the CI transistor codes of commit c62e00b, gave +0.15 to +0.33% at tt, ss_hot and ss_cold, always with the model larger in magnitude.

Splitting the code into its DAC step and its signal shows where the difference is. The DAC step agrees to 0.05% (42.623 mV in the model, 42.603 mV on transistors), and the signal per bit does not (21.32 against 21.25 mV). The field term that is common to both plates is therefore about 0.32% weaker on transistors than the characterised amplifiers give, and the reference path is modelled correctly.

Three causes were ruled out, each with a variant of a characterisation deck:

- a gain difference between the plates: plate 1 alone and plate 2 alone give the adder the same gain to 5 ppm;
- a gain that depends on the integrator's sign switches: the straight and crossed states of SS and SR give the same branch gain to about 2e-5;
- the bench's load in place of the integrator: with the real integrator as the load the amplifier gains move by only about +60 ppm.

What is left lies in the running channel and not in the blocks alone: the settling of the spun plate nodes and sense switches, or the plate common mode in the loop. The amplifier characterisation drives the adder and subtractor from ideal sources behind the plate's source impedance, not from spinning plates. A characterisation that spins a plate through `spin_matrix` is the next step. Until a term can be shown from such a run, the model's gain equations stay as they are, and no fitted factor is added.
