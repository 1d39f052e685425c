# Ideal class-B stage of class_b.sp, and what the efficiency script must read from it
vdd = 3.3
imax = 20e-3
frequency = 100e6
q = 50
tolerance = 0.005

[expected]
idd_ma = 6.366198    # Imax / pi
idd_h1_ma = 10.0     # Imax / 2
de_pct = 78.539816   # pi / 4 with no knee voltage
