Leading-edge discriminator: rules for the design
================================================

The discriminator on SKY130 is not designed yet. It compares the CSA output with the threshold THR and drives DOUT high while IN is below THR. The rules below came out of the second review of the plan, and the discriminator must hold them when it is built. The figures are in ``doc/design_review.rst``, from the decks in ``benches/review/`` (``make review-cases``).

Input pair and threshold level
------------------------------

The discriminator works at the CSA's output level and below it by the largest step, so the input pair is chosen for that range.

- With the standard ``pfet_01v8`` input device the CSA's OUT would rest near 0.58 V at 1.62 V, where an NMOS pair leaves no room for any tail. The CSA therefore uses ``pfet_01v8_lvt`` (see ``doc/csa.rst``), and OUT then rests between 0.92 V (ss, −40 °C, 1.62 V) and 1.45 V (ff, −40 °C, 1.98 V).
- Over that range a pair of ``sky130_fd_pr__nfet_01v8_lvt`` at 5 µA/µm leaves 0.14 V to 0.73 V for an NMOS tail, with THR 80 mV below OUT at the low end. A PMOS pair leaves nothing at either end. The input pair is NMOS low-threshold, its loads are PMOS as planned, and its tail is sized to stay in saturation with 0.14 V across it.
- Every ``disc`` figure runs with THR at the CSA's OUT level for that corner and supply, and again 80 mV lower. The function, hysteresis, offset and delay rows hold at both levels.
