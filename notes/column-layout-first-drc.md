# First cut of the column foot failed DRC

## Failure

The first floorplan of the foot had three kinds of violation in Magic's full DRC, each at several places.

- PFET gates 0.25 um to 0.30 um from the N+ ties of the VDD rails, against 0.33 um (pSD.i with pSD.d1).
- Metal1 0.145 um from the gate contact of the DLINE load, against 0.18 um (M1.b).
- Metal1 pieces under 0.09 um² (M1.d) where a via lands on the contact of a narrow device.

## Cause

- The pSD implant must enclose a PFET gate by 0.3 um and stay 0.03 um clear of an N+ tie. We had spaced the rails from the P+ diffusion by the Activ rules alone.
- The kit's generator spans the whole length of a gate with its poly contact. On the 5 um load this put Metal1 over the whole gate, next to the LOADN metal.
- The generator draws Metal1 on a contact no larger than the contact itself, 0.26 um by 0.16 um on the narrow devices.

## Fix

- The lower VDD rail moved up by 0.1 um, the load row by 0.15 um, the upper VDD rail by 0.35 um and the sense row with everything above it by 0.45 um. Every PFET gate is now 0.35 um or more from a tie.
- The load takes polycov 20, which keeps its gate contact near the middle of the gate.
- Vias on small contacts get a Metal1 pad grown by 0.1 um away from the gate (via1_pad in the script).
