.. ----------------------------------------------------------------------------
.. ngspice_sp_meas.rst  --  ngspice crash in meas after an sp analysis
.. ----------------------------------------------------------------------------

ngspice crash in meas after an sp analysis
==========================================

Seen
   ngspice 45 stopped with a segmentation fault on
   ``meas sp NAME when VECTOR=VALUE`` after an ``sp`` analysis of the LNA.
   ``meas sp ... find ... at=`` and ``max`` worked.

Fix
   The benches write the S-parameters with ``wrdata`` and every figure is taken
   by scripts/measure.tcl, which has its own tests.
