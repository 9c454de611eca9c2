# Read bench gave no access time on a blank array

## Failure

The read bench measured the access time only on DOUT bits that changed. On a blank array every word is 0xff, no bit changes after the first read, and the check exited 1 with "no DOUT bit changed, so no access time was measured". A blank array is what a user reads first, so the bench could not run on it.

## Cause

The output latch of the sense amplifier has no reset. Its level before the first read is whatever the operating point gives, and a bit that reads the value it already holds has no edge to time.

## Fix

- The read and wr benches start the output latch of every column at the complement of the first word read, by its SAOUT net (DOUT is its inverse). Every bit of the first read then changes, so every legal pattern gives an access time, blank array included.
- An .ic on SAOUT was not enough. The sequencer's gate netlist in Icarus holds its outputs low for the first nanosecond, so SAENB enabled every sense amplifier on a precharged DLINE and each latch flipped to a 1 right after the operating point (wr at tt and a blank read at tt, signoff sim, schematic). A bench source now pulls each SAOUT through 1 kOhm to its start level until 4 ns and lets go by 5 ns, well before the first READ. The latch keeps the level from then on.
- The check confirms that each DOUT bit holds the complement of the first word when its READ rises, and fails with the bits named otherwise, after it has printed the bit errors.
- tests/cases/blank.pat is the blank array, and the check's tests read it.

The SAOUT net must keep its name in the extracted column. signoff keeps the schematic's net names, and the bench fails with "otp_column has no net SAOUT" if it is lost.
