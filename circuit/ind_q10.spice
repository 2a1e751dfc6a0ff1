* ------------------------------------------------------------------------------
* ind_q10.spice  --  lumped inductor with Q = 10 at 5.825 GHz
* ------------------------------------------------------------------------------
* The kit has no inductor model. Series loss is fixed at the band centre, so the
* Q falls below 10 under the band and rises above it, as a spiral's does not.

.subckt ind_q10 plus minus l=1n
.param f0 = 5.825e9
.param q  = 10
Lcore  plus  mid    {l}
Rloss  mid   minus  {2*3.14159265*f0*l/q}
.ends ind_q10
