# Drawn column

The column is drawn by layout/otp_column.tcl in Magic, from the kit's device generators, as one flat cell of 7.2 um by 64.82 um (466.7 um²). The script places the devices in the order of the schematic and then wires them net by net. `make layout` writes build/layout/otp_column.mag, which signoff/otp_column.toml lists, and a GDS of the same cell for the picture in doc/otp_column.png.

## Cell

The sixteen cells stack along the bitline at a pitch of 2.92 um, so a cell takes 21.0 um². Each cell has its own n-well, which is the cell node. The three fuses share one diffusion strip (W 0.5 um, L 0.5 um each), with source, drain and an ntap in the well joined by one Metal1 strip to the drain of the access device. The access device (W 2 um, L 0.6 um) sits to the left in the p-substrate, inside the thick-oxide region that Magic draws around every sg13_hv device.

The pitch is set by the well. It is 1.12 um high (the fuse width plus the 0.31 um NWell enclosure of P+ on both sides), and wells of different cells must be 1.8 um apart (NW.b1). The ntap sits at the end of the fuse strip, so it costs width and not pitch. The access device, 2.55 um of poly with its gate contact, fits inside the pitch with 0.37 um to the next one.

The width is set by the thick-oxide substrate tie strip at the left edge, which must be 0.62 um from the cell wells of the next column (NW.f1), and by the 0.62 um from the access device to its own cell well (NW.d1). Three columns side by side are DRC clean in the kit's two KLayout decks, run by hand on a GDS of three abutted copies.

## Lines

| Line | Layer | Where |
|---|---|---|
| BL | Metal2, 0.2 um | over the left contacts of the access devices, from the precharge device to the top edge |
| SLG, SLB, SLA | Metal2, 0.28 um | over the three fuse gates, 0.88 um apart, to the top edge |
| WL0 to WL15 | Metal3, 0.3 um | across the column, one per cell |
| ISO, BLPREB_H, VPP, DLPREB, LOADB, SAENB | Metal3, 0.3 um | across the column at the foot |
| VDD, VSS | Metal1 rails | across the column at the foot, on well and substrate ties |
| DOUT | Metal2 | at the bottom edge |

Every line that crosses the column ends at both edges, so columns abut and share them.

## Foot

The periphery sits below cell 0. From the bottom edge up there are the output row (output inverter, latch inverter, keeper and the pass gate of the latch), a row with the DLINE load and its switch, the sense row (clocked inverter, its enable inverter and the DLINE precharge), the BL precharge turned across the column in a VPP well, and the isolation device in the column of the access devices. The two input devices of the clocked inverter share one slot, the PMOS 2 um below the NMOS across the gate channel. The load and its switch share their middle diffusion (LOADN). DLINE leaves the isolation device in Metal1 to the right, runs down the right edge in Metal2 and crosses the sense row in Metal3, clear of BL and of the BL precharge. A Metal3 VSS strip on the VSS spine lies between that crossing and the VPP line (notes/program-lv-stress.md, attempt 4).

The DLINE precharge device is 1 um wide, in the slot that held the 0.3 um one. The BL precharge device is one finger of 4 um by 0.5 um, turned so that its width runs across the column.

## Extracted capacitance

`signoff extract signoff/otp_column.toml` writes the flat netlist with Magic's wiring capacitance (no resistance). The figures below sum every coupling capacitor of a net in that netlist. They leave out the junctions of the devices, which the device models take from the drawn source and drain areas.

| Net | Wiring | Estimate removed from the schematic |
|---|---|---|
| BL | 14.7 fF (7.5 fF of it to VSS) | 18 fF |
| DLINE | 4.65 fF (0.18 fF to BL, 0.21 fF to VPP) | 4 fF |
| SLG | 10.8 fF | 18 fF |
| SLB | 13.0 fF | 18 fF |
| SLA | 10.8 fF | 18 fF |
| cell node | 1.13 fF to 1.14 fF | none |
| whole column | 77.6 fF | |

Neighbouring SLs couple by 3.95 fF, about a third of their wiring, because the three tracks run side by side over the whole array.

The junction of the cell well to the substrate is not in the extracted netlist, because Magic's extraction for this kit gives no well capacitance. The well is 4.04 um by 1.12 um. The kit's well diode (ddnwpsub) at that size gives 10.8 fF at 0 V, 7.1 fF at VI and 6.0 fF at VPPE (ngspice AC run by hand). The array generator (tools/pattern.py) therefore adds 7 fF from every cell node to VSS, in the schematic and the extracted column alike. The diode itself, which we tried first, stopped the operating point of the reset bench at tt and VPPE 3.46 V with KLU. In the program bench at tt and VPPE 3.14 V (signoff sim) the floating nodes at the start of S4 sat 68 mV to 84 mV above VI on the schematic column without the junction, and 4 mV to 23 mV above VI on the extracted column with the diode, inside the plan's window of VI - 20 mV to VI + 300 mV.

## Planted fault

tests/faults/column_wells_merged.patch draws every cell well up to the next one, so the wells form one strip and the sixteen cell nodes become one net. DRC stays clean and LVS fails. It is the [[fault]] of signoff/otp_column.toml.
