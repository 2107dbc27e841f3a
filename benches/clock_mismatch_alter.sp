* ----------------------------------------------------------------------------
* clock_mismatch_alter.sp  mismatch alters ahead of the interp decks
* ----------------------------------------------------------------------------
* Included through the seed's header, so this control block runs before the
* deck's own. An alter of a device that the deck does not hold is ignored by
* ngspice, so the shared path's alters are harmless in the code sweep, and
* the readback in mismatch.ngs shows that the lane clock's alters took.
* The corner's integration options, where it has any, follow in the seed's
* header (clock_mismatch.sh, integration).
.control
source mismatch.ngs
.endc
