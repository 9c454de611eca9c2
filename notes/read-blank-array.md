# Read bench gave no access time on a blank array

## Failure

The read bench measured the access time only on DOUT bits that changed. On a blank array every word is 0xff, no bit changes after the first read, and the check exited 1 with "no DOUT bit changed, so no access time was measured". A blank array is what a user reads first, so the bench could not run on it.

## Cause

The output latch of the sense amplifier has no reset. Its level before the first read is whatever the operating point gives, and a bit that reads the value it already holds has no edge to time.

## Fix

- The read and wr benches start the output latch of every column at the complement of the first word read, with an .ic on SAOUT (DOUT is its inverse). Every bit of the first read then changes, so every legal pattern gives an access time, blank array included.
- The check confirms that each DOUT bit holds the complement of the first word when its READ rises, and fails with the bits named otherwise, after it has printed the bit errors.
- tests/cases/blank.pat is the blank array, and the check's tests read it.

The SAOUT net must keep its name in the extracted column. signoff keeps the schematic's net names, and the bench fails with "otp_column has no net SAOUT" if it is lost.
