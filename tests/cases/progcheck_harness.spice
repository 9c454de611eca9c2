* Harness of the program check
xdut VDD 0 VPPE BUSY hulotp
