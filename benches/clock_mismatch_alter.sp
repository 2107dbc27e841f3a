* ----------------------------------------------------------------------------
* clock_mismatch_alter.sp  mismatch alters ahead of the interp decks
* ----------------------------------------------------------------------------
* Included through the seed's header, so this control block runs before the
* deck's own. An alter of a device that the deck does not hold is ignored by
* ngspice, so the shared path's alters are harmless in the code sweep, and
* the readback in mismatch.ngs shows that the lane clock's alters took.
* Where a seed is run again after a time step too small, the integration
* options of that attempt follow in its header (clock_mismatch.sh, attempt).
.control
source mismatch.ngs
.endc
