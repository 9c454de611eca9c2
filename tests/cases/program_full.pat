# Row 5 blank, every other row blown on SLG in every column. Data 00 into row 5
# loads VI with the most blown nodes that a legal pattern allows.
row 0:  00 00 00 00 00 00 00 00
row 1:  00 00 00 00 00 00 00 00
row 2:  00 00 00 00 00 00 00 00
row 3:  00 00 00 00 00 00 00 00
row 4:  00 00 00 00 00 00 00 00
row 5:  11 11 11 11 11 11 11 11
row 6:  00 00 00 00 00 00 00 00
row 7:  00 00 00 00 00 00 00 00
row 8:  00 00 00 00 00 00 00 00
row 9:  00 00 00 00 00 00 00 00
row 10: 00 00 00 00 00 00 00 00
row 11: 00 00 00 00 00 00 00 00
row 12: 00 00 00 00 00 00 00 00
row 13: 00 00 00 00 00 00 00 00
row 14: 00 00 00 00 00 00 00 00
row 15: 00 00 00 00 00 00 00 00
