# the filter's sizes with no grounded units, so that the capacitor estimate counts the cells alone

[ladder]
order = 5

[ground]
units = [0, 0, 0, 0, 0]
