* Made-up three-state buffers for the disable hand check. The drive current
* falls linearly with TE_B, so it reaches 10% of its value before the edge at
* 90% of the enable ramp, and 80% and 20% at 20% and 80% of it. Z carries an
* off capacitance of 0.5 fF or 19 fF, which must draw no current while Z is
* held.
.subckt hand_tribuf_light A TE_B VDD VSS Z
bhigh VDD Z i = 1e-4 * max(0, 1 - v(TE_B) / v(VDD)) * v(A) / v(VDD) * (v(VDD) - v(Z))
blow Z VSS i = 1e-4 * max(0, 1 - v(TE_B) / v(VDD)) * (1 - v(A) / v(VDD)) * (v(Z) - v(VSS))
coff Z VSS 0.5f
.ends hand_tribuf_light

.subckt hand_tribuf_heavy A TE_B VDD VSS Z
bhigh VDD Z i = 1e-4 * max(0, 1 - v(TE_B) / v(VDD)) * v(A) / v(VDD) * (v(VDD) - v(Z))
blow Z VSS i = 1e-4 * max(0, 1 - v(TE_B) / v(VDD)) * (1 - v(A) / v(VDD)) * (v(Z) - v(VSS))
coff Z VSS 19f
.ends hand_tribuf_heavy
