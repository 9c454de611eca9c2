# Margin pattern. Column 0 alone is simulated. Row 0 is blown on SLG and reads 0,
# row 1 is intact and reads 1 while the other fourteen cells are blown on an SL
# that is low at A0=1.
row 0:  00 11 11 11 11 11 11 11
row 1:  11 11 11 11 11 11 11 11
row 2:  00 11 11 11 11 11 11 11
row 3:  01 11 11 11 11 11 11 11
row 4:  00 11 11 11 11 11 11 11
row 5:  01 11 11 11 11 11 11 11
row 6:  00 11 11 11 11 11 11 11
row 7:  01 11 11 11 11 11 11 11
row 8:  00 11 11 11 11 11 11 11
row 9:  01 11 11 11 11 11 11 11
row 10: 00 11 11 11 11 11 11 11
row 11: 01 11 11 11 11 11 11 11
row 12: 00 11 11 11 11 11 11 11
row 13: 01 11 11 11 11 11 11 11
row 14: 00 11 11 11 11 11 11 11
row 15: 01 11 11 11 11 11 11 11
