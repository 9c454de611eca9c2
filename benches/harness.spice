* Supplies, the macro and the host loads of every whole-macro bench. The bench tools add
* the sequencer, as kit cells at transistor level or as its gate netlist in Icarus, and
* the array of the bench's pattern.
.include spice/hulotp.spice

* SUPPLIES
* The supplies are ideal. With a series resistor on VDD the integration stopped with a
* timestep too small at a clock edge, at both solvers and both integration methods.
vdd VDD 0 {vdd}
vppe VPPE 0 {vppe}

* MACRO
xdut VDD 0 VPPE CLK RSTB READ PGM A0 A1 A2 A3 A4
+ DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7 DIN8 DIN9 DIN10 DIN11 DIN12 DIN13 DIN14 DIN15
+ DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 BUSY hulotp

* HOST INPUT LOADS
cdout0 DOUT0 0 10f
cdout1 DOUT1 0 10f
cdout2 DOUT2 0 10f
cdout3 DOUT3 0 10f
cdout4 DOUT4 0 10f
cdout5 DOUT5 0 10f
cdout6 DOUT6 0 10f
cdout7 DOUT7 0 10f
cbusy BUSY 0 10f

* Gear integration at reltol 1e-3, which the iread and standby decks tighten to 1e-4. The
* read and wr benches run a run that stops early again in another form (tools/wr.py).
* KLU is twice as fast as the default solver with the gate netlist in Icarus, and a shunt of 1 TOhm on every node
* removes the singular matrices that it meets at nodes that float in idle. The operating
* point of the write and read bench failed at the cold corners within the default 100
* iterations, and converged within 1000.
.option method=gear reltol=1e-3 abstol=1e-10 klu rshunt=1e12 itl1=1000 itl4=40
