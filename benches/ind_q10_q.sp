* ind_q10_q  --  quality factor of the inductor model, 0.1 to 20 GHz
* ------------------------------------------------------------------------------
* ind_q10_q.sp  --  Q of ind_q10 against the former series-R model
* ------------------------------------------------------------------------------
.include ../../circuit/ind_q10.spice

* Q is taken with minus and vss grounded, as for a spiral on a probe station
Vport  p  0  dc 0 ac 1
Xind   p  0  0  ind_q10 l=1.8n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 400 0.1e9 20e9
let y_in   = -i(Vport)
let q      = -imag(y_in) / real(y_in)
let q_fixed = 10 * real(frequency) / 5.825e9
wrdata ind_q10_q.dat q q_fixed
.endc
.end
