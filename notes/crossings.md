# Crossings of the ranges

## Runs

The five corners pair the slow process with cold and low supplies and the fast process with hot and high supplies, and their resistors and capacitors follow the transistors. We ran each block's shortest bench once at four crossings that the specification's ranges allow, outside CI. signoff/crossings/corners.toml defines them, and signoff/crossings/hulotp.toml and signoff/crossings/otp_column.toml add them to the two configurations for `signoff sim`.

| Crossing | Process | Temperature | VDD | VPPE | Resistors and capacitors |
|---|---|---|---|---|---|
| ss_cold_rc_best | ss | -40 C | 1.08 V | 3.14 V | bcs |
| ss_cold_high | ss | -40 C | 1.32 V | 3.46 V | wcs |
| ff_hot_low | ff | 125 C | 1.08 V | 3.14 V | bcs |
| ff_hot_rc_worst | ff | 125 C | 1.32 V | 3.46 V | wcs |

The program bench covers the VPP switch, the inhibit, the row decoder, the WL drivers, the column controls and the column drivers. The read bench covers the column's read path, the margin bench the column's sense amplifier with mismatch, the inhibit bench the divider, and the power-up bench the VDD-good detector with the sequencer as kit cells. The program bench runs both VPPE values at each crossing, as its rows ask, and the inhibit bench runs at VPPE 3.46 V. Every run used the extracted column and one thread (`signoff sim signoff/crossings/hulotp.toml BENCH --corner C -j 1`, sequencer in Icarus where the configuration says so). The margin bench ran 5 mismatch samples at each crossing, and the inhibit bench 40.

## Results

| Bench | Figure | ss_cold_rc_best | ss_cold_high | ff_hot_low | ff_hot_rc_worst | Limit |
|---|---|---|---|---|---|---|
| read | bit errors | 0 | 0 | 0 | 0 | 0 |
| read | access_ns | 22.699 | 22.570 | 22.555 | 22.508 | at most 40 |
| program | selected_min_v | 3.1259 | 3.1077 | 3.1264 | 3.1149 | at least 3.0 |
| program | unselected_max_v | 1.7312 | 1.7334 | 1.7399 | 1.7398 | at most 1.8 |
| program | lv_max_v | 1.0820 | 1.3212 | 1.0819 | 1.3211 | at most 1.32 |
| program | hv_gate_max_v | 3.5876 | 3.5754 | 3.5735 | 3.5813 | at most 3.56 |
| margin | dline_margin_mv, least of 5 | 505.0 | 623.7 | 510.9 | 624.9 | at least 200 |
| power-up | fuse_max_v | 0.1372 | 0.1398 | 0.0673 | 0.0692 | at most 1.8 |
| power-up | hv_gate_max_v | 3.4935 | 3.4873 | 3.5015 | 3.5032 | at most 3.56 |
| power-up | lv_max_v, printed only | 1.3635 | 1.6661 | 1.1707 | 1.4059 | |
| inhibit | vi_error_mv, 40 seeds | -5.488 to -2.026 | -4.809 to -1.342 | -0.240 to 3.262 | -0.492 to 3.009 | within 20 |

Every block kept working at every crossing, and every run ended. The two misses of rows are those of the five corners, with the same devices.

- lv_max_v misses by about 1 mV wherever VDD is 1.32 V, at either process, which is the DLINE lift of notes/program-lv-stress.md. It does not depend on the process, so it is VDD at the limit that sets it.
- hv_gate_max_v misses at VPPE 3.46 V at every crossing, by 14 mV to 28 mV, on the column drivers' data nodes and the shared LVI_H line (notes/vppsw-hv-gate-stress.md). The highest, 3.5876 V, came at the slow process with best-case capacitors, just above the 3.584 V of ff_hot.

- The power-up bench prints lv_max_v without a row. At ss_cold_high it reached 1.6661 V between two internal nodes of a kit flip-flop of the sequencer (x_157_, net12 against net5) at 1.76 us, after the ramp with the clock running. A clock edge pulls net12 to -0.36 V, and at -40 C nothing brings it back within 1 ns. This is the mechanism of the program_cells row, in which the stacks of the kit's four-input gates are pulled below VSS, now seen in the kit's flip-flops too.

The misses stand in signoff/pending with the crossing figures beside those of the corners. We did not add crossings to the locked corners, since no new mechanism showed up there.

## Not run

The benches with the sequencer's kit cells at transistor level, other than power-up, were not run at the crossings (iread, standby, program_cells). The sequencer's timing across the ranges comes with its flow, which is not built yet.
