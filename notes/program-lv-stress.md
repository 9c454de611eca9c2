# sg13_lv stress in program

## Failure

The program bench held lv_max_v at 1.45 V at tt, 1.40 V at ss_cold and ff_hot and 1.39 V at sf_cold, against 1.32 V (first CI run of 2026-12-23, sequencer in Icarus). Only fs_hot met the row.

## Cause

We listed the device pairs above 1.32 V from the saved program runs.

- In the row decoder, the three NMOS of each row NAND and the two of each WLEN NAND were sg13_lv. When the address changes with WLSEL low, the nodes between them float near VSS, and the falling predecode lines couple them 0.25 V below VSS. Nothing drives them back, so they stay there for hundreds of nanoseconds at tt. The drain of the top device then sees VDD plus 0.25 V.
- In the column driver, the NOR gates that drive the SLA and SLB pull-downs had sg13_lv PMOS stacks. A rising VI select lifts the floating node between them past VDD in the same way (1.37 V at tt).
- At ff_hot VDD is 1.32 V, the limit itself. Any node that a kick lifts a few millivolts past VDD and that a weak driver pulls back more slowly than 1 ns counts as a miss there.

## Attempts

1. Row decoder alone, 16 rows loaded by their WL drivers, ten address changes with a WLSEL pulse after each and an ALLWL pulse (block runs at tt, ss_cold and ff_hot, not committed). With WLSEL moved to the foot of the stack the worst pair rose from 1.457 V to 1.459 V at tt, because the floating nodes still sit near VSS. A 2 fF capacitor on every stack node gave 1.285 V at tt and 1.153 V at ss_cold but 1.407 V at ff_hot. Thick-oxide NMOS stacks left no sg13_lv pair above the rail at any of the three (1.3206 V at ff_hot, from a row NAND output 0.6 mV above VDD), and slowed WLSEL to WL from 0.55 ns to 0.96 ns at tt and from 0.86 ns to 1.74 ns at ss_cold.
2. We made the stacks of the row NANDs (0.3/0.45) and WLEN NANDs (0.6/0.45) thick oxide, and the PMOS stacks of the SLA and SLB pull-down NORs thick oxide (1/0.4), as the SLG one already was. The program bench, with the sequencer in Icarus, then gave 1.2166 V at tt and 1.0941 V at ss_cold, both at VPPE 3.14 V, and 1.3318 V at ff_hot at VPPE 3.46 V (signoff sim, one run each). The last CI run of 2026-12-23 met the row at tt, ss_cold, sf_cold and fs_hot at both VPPE values (1.2193 V most) and missed it at ff_hot only, with 1.3308 V and 1.3318 V. At ff_hot the pairs left are driven nodes a few millivolts past VDD for more than 1 ns. These are the SLA and SLB pull-down gates (1.3318 V, lifted through the gate-drain capacitance of the pull-down when its SL rises), the type selects of the column driver (1.3277 V, from the thick-oxide NOR that drives them) and WLEN (1.3219 V, from the input of the WL shifter).

3. We took every sg13_lv device off the lines that an SL or BL can kick. The column driver now holds 55 devices, all thick oxide, and its controls are decoded once for the eight columns in otp_colctl. The WL driver takes WLEN on thick-oxide gates only, and its read bypass has an inverter of its own. The program bench at ff_hot then gave 1.3204 V at both VPPE values, on the schematic column (signoff sim, sequencer in Icarus). On the extracted column it gave 1.3211 V at VPPE 3.46 V (signoff sim, ff_hot). The pairs left are DLINE against VSS, DLPREB and the sense amplifier's foot in every column, 1.3210 V at 1.16 us. In P2 every BL rises to VI, and the isolation device's drain-source capacitance lifts DLINE about 1 mV past VDD before its 0.3 um precharge device takes it back. The other corners gave 1.0815 V (sf_cold) and 1.2165 V (tt).

## Status

Three attempts are recorded. The row misses by about 1 mV at ff_hot and stays open in signoff/pending with its best figure, 1.3204 V on the schematic and 1.3211 V on the extracted column. A wider DLINE precharge device, which changes the drawn column, is the next step. The sequencer's kit cells are not in this figure, because the program run with them does not end in a time that CI allows (notes/program-cells-run-time.md).
