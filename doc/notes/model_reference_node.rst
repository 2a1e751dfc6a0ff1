.. ----------------------------------------------------------------------------
.. model_reference_node.rst  --  reference node of the model's block split
.. ----------------------------------------------------------------------------

Reference node of the model's block split
=========================================

Seen
   The model's gain is the product of two block responses: the drain's
   short-circuit current per volt of source (input network with M1 and the
   cascode) and the transimpedance from a test current at the drain to the
   loaded output (tank with the cascode attached). In a trial of
   benches/model_blocks.sp at tt with the drain short and the test current
   returned to the chip's VSS, the product read 0.115 dB below the
   transistors' S21 across the band, and the model would have carried that
   error at every corner.

Cause
   The split is exact only when the two blocks meet at one node pair. The
   input current returns to the board through the 0.1 nH VSS return, so the
   chip's VSS moves with the input signal, and the output (tied to VSS
   through C2 and the output shunt, and loaded to the board's ground) picks
   that movement up while the drain is shorted to VSS. That feedthrough is
   part of the transistors' S21 but not of the product.

Fix
   The short and the test current return to the board's ground, where the
   load returns. The shared VSS return is then inside both blocks, and the
   remaining feedthrough is about 31 dB below the signal at 5.9 GHz (figure
   feed_db of the model bench). The model agrees with the transistors within
   0.09 dB at every corner (``signoff run signoff/lna.toml``, row model,
   extracted core).
