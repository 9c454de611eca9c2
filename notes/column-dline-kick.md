# DLINE and sense-amplifier nodes pushed past the rails

## Failure

A read sequence at ff_hot (0, 1, 0, 0, 1, 1) on the first cut of otp_column put more than 1.32 V across several sg13_lv devices for longer than 1 ns.

- After a 1, DLINE rose to 1.48 V when LOADB went high at edge 5 and stayed there until the DLINE precharge came back at edge 6.
- The internal nodes of the clocked inverter floated beyond the rails (SAP at 1.70 V, SAN at -0.19 V, SAOUT at 1.64 V), giving up to 1.52 V between DLINE and SAN.

## Cause

The load was a single 0.15 um by 5 um PMOS gated by LOADB. Its 0.75 um2 gate dumps its channel charge onto DLINE when it turns off, and DLINE has only about 15 fF while the isolation device is off. The first sense amplifier had its clock devices at the rails and its input devices at the output, so SAP and SAN floated whenever the amplifier was off and the input device was off too. A DLINE edge then pushed its channel charge into them, and through them into SAOUT.

## Fix

- The load is now a minimum PMOS switch on DLINE, gated by LOADB, in series with the long-channel device, whose gate sits on VSS. Only the small switch moves with LOADB.
- The clocked inverter has its input devices at the rails and its clock devices at the output, so SAOUT is isolated from DLINE while the amplifier is off. An NMOS holds SAN at VSS while SAENB is high. The input devices were made smaller (0.8 um by 0.2 um and 0.3 um by 0.2 um), which still gives a trip-point sigma of 6 mV to 8 mV.
- The keeper of the output latch is an inverter and a transmission gate, with no stacked nodes.
- The DLINE precharge device was reduced to 0.3 um by 0.13 um, which cuts its turn-off kick at edge 1.

## What remains

DLINE still floated from edge 5 to edge 6, which at ff_hot held 1.36 V for more than 1 ns across the DLINE devices. The sequencer now keeps LOADB low until edge 6, which removes that excursion (see the note on LOADB).
