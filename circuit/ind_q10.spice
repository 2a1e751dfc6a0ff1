* ------------------------------------------------------------------------------
* ind_q10.spice  --  spiral-like inductor, Q set at 5.825 GHz
* ------------------------------------------------------------------------------
* The kit has no inductor model. The loss follows a spiral's: a DC resistance,
* a skin-effect rise from a parallel R-L rung, and an oxide C with a substrate
* R from each end to VSS. Every element scales with l, so the Q curve is one
* curve for every value. The core L and the DC resistance are solved so that
* Y11 with minus grounded is exactly that of l with Q = q at f0, which keeps
* the match and the tank where the series-R model had them.
*
* q_ind is the Q of every inductor of the IP. The specification's value is
* 10; benches set 8 and 15, the range of spirals in the kit's top metal.

.param q_ind = 10

.subckt ind_q10 plus minus vss l=1n q=10
.param f0    = 5.825e9
.param w0    = {2*3.14159265*f0}
.param scale = {l/1n}

* skin rung, 3 ohm per nH, corner 10 GHz
.param rskin = {3*scale}
.param lskin = {rskin/(2*3.14159265*10e9)}
.param xskin = {w0*lskin/rskin}
.param reskin = {rskin*xskin*xskin/(1+xskin*xskin)}
.param imskin = {rskin*xskin/(1+xskin*xskin)}

* substrate shunt, 30 fF and 500 ohm for 1 nH
.param cox  = {30f/scale}
.param rsub = {500*scale}
.param ysub = {w0*cox*rsub}
.param gsub = {w0*cox*ysub/(1+ysub*ysub)}
.param bsub = {w0*cox/(1+ysub*ysub)}

* series branch that leaves Y11 = (1/q - j) / (w0 l)
.param ya    = {1/(q*w0*l) - gsub}
.param yb    = {1/(w0*l) + bsub}
.param rser  = {ya/(ya*ya + yb*yb)}
.param xser  = {yb/(ya*ya + yb*yb)}
.param rdc   = {rser - reskin}
.param lcore = {(xser - imskin)/w0}

Lcore  plus   n1     {lcore}
Rdc    n1     n2     {rdc}
Lskin  n2     minus  {lskin}
Rskin  n2     minus  {rskin}

Cox1   plus   s1     {cox}
Rsub1  s1     vss    {rsub}
Cox2   minus  s2     {cox}
Rsub2  s2     vss    {rsub}
.ends ind_q10
