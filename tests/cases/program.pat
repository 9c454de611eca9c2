# Program pattern. Row 5 is programmed with 00 01 10 00 01 10 00 01 (DIN 0x2492).
# Columns 0 to 6 of row 5 were blown by an earlier operation with the same data
# and column 7 is intact. Column 0 is blown on SLG, its programming type, in every
# other row. The other rows hold every state.
row 0:  00 00 00 00 00 00 00 00
row 1:  00 11 11 11 11 11 11 11
row 2:  00 10 11 00 01 10 11 01
row 3:  00 11 00 01 10 11 00 00
row 4:  00 00 01 10 11 00 01 01
row 5:  00 01 10 00 01 10 00 11
row 6:  00 01 10 10 11 11 00 01
row 7:  00 10 11 11 00 00 01 00
row 8:  00 11 00 00 01 01 10 01
row 9:  00 00 01 01 10 10 11 00
row 10: 00 10 01 10 01 10 01 01
row 11: 00 01 10 01 10 01 10 00
row 12: 00 00 11 00 11 00 11 01
row 13: 00 11 00 11 00 11 00 00
row 14: 00 01 11 10 01 00 11 01
row 15: 00 10 00 01 10 11 01 00
