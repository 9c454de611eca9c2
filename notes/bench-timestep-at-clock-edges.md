# Whole-macro transient stopped at a clock edge

## Failure

The read bench stopped at 364 ns with "timestep too small" and the program bench at 4.36 us. Both stops came on a sequencer clock edge. The trouble node was first the bench's VDD and, once the supply was made ideal, the output of an inverter in the sequencer.

## Cause

The harness fed VDD through a 0.5 Ohm source resistor. Each clock edge of the 18 flip-flops draws a current spike through it, and with the default relative tolerance of 1e-3 the Newton iterations of the kit's MOS models did not converge on the step. With trapezoidal integration the supply node also rang from step to step. The known traps of the kit list this failure.

## Fix

The supplies of the harness are now ideal sources, since the macro has no supply pin resistance of its own to model, and every whole-macro bench runs with gear integration at reltol 1e-4. A program window that failed at 1e-3 runs through at 1e-4. The cost is about twice the time per simulated nanosecond (150 ns of read took 333 s at 1e-3 and 659 s at 1e-4, tt, one thread).
