# Read pattern. Codes are the bits at A0=1 and A0=0 of a cell, 11 unprogrammed.
# Row 0 reads eight zeros and row 1 eight ones. Columns 0 to 6 hold all four states.
# Column 7 is blown to an SL that is low at A0=1 in every row but row 1, so word 3
# reads a 1 against fifteen leaking cells.
row 0:  00 00 00 00 00 00 00 00
row 1:  11 11 11 11 11 11 11 11
row 2:  01 10 11 00 01 10 11 01
row 3:  10 11 00 01 10 11 00 00
row 4:  11 00 01 10 11 00 01 01
row 5:  00 01 10 11 00 01 10 00
row 6:  01 01 10 10 11 11 00 01
row 7:  10 10 11 11 00 00 01 00
row 8:  11 11 00 00 01 01 10 01
row 9:  00 00 01 01 10 10 11 00
row 10: 01 10 01 10 01 10 01 01
row 11: 10 01 10 01 10 01 10 00
row 12: 11 00 11 00 11 00 11 01
row 13: 00 11 00 11 00 11 00 00
row 14: 10 01 11 10 01 00 11 01
row 15: 01 10 00 01 10 11 01 00
