* ------------------------------------------------------------------------------
* lna_match.spice  --  input match: Lg, Cin and Ls
* ------------------------------------------------------------------------------
* Lg sits at RFIN, so the pad's capacitance and Lg's own shunt loss see the
* source and not the gate. Cin is the drawn leaf lna_cin, next to G.

.subckt lna_match RFIN G S VSS

* Lg: QL Rs / w0 - Ls + 1 / (w0^2 Cin), less the gate's extra capacitance
XLg    RFIN  A    VSS  ind_q10  l=2.9n  q={q_ind}

* DC block, 2.49 pF, its reactance absorbed in Lg
Xcin   A     G    VSS  lna_cin

* Ls: w_T Ls = 50 ohm less R_Lg, R_Ls and R_g
XLs    S     VSS  VSS  ind_q10  l=0.28n  q={q_ind}

.ends lna_match
