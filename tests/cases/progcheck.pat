# Row 5 takes 00 01 10 00 11 11 11 11 (DIN 0xf4f2). Columns 0 to 2 of row 5 are
# blank, column 3 was blown by an earlier operation with the same data, and
# columns 4 to 7 take no part. Cells (9,1) and (12,2) float during the pulses.
row 0:  00 01 10 11 00 01 10 11
row 1:  01 10 11 00 10 11 00 01
row 2:  10 11 00 01 11 00 01 10
row 3:  11 00 01 10 01 10 11 00
row 4:  00 00 00 00 00 00 00 00
row 5:  11 11 11 00 01 11 10 11
row 6:  01 01 01 01 01 01 01 01
row 7:  10 10 10 10 10 10 10 10
row 8:  11 00 10 01 11 00 10 01
row 9:  00 11 01 10 00 11 01 10
row 10: 01 10 00 11 01 10 00 11
row 11: 10 01 11 00 10 01 11 00
row 12: 11 01 11 01 11 01 11 01
row 13: 00 11 00 11 00 11 00 11
row 14: 01 00 10 10 01 00 10 10
row 15: 10 01 01 00 10 01 01 00
