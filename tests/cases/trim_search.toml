# Known answers of the trim search on a made-up linear resistor, I(c) = volts / R(c).
# slope > 0 gives R(c) = r0 (1 + step c), so the current falls as c rises; slope < 0 gives
# R(c) = r0 (1 - step c). Each answer was worked by hand against a target of 1.00 uA.

# I(0) = 1.05 uA: c = 3.57, where I(3) = 1.00768 and I(4) = 0.99432 uA
[[case]]
name = "rising_inside"
volts = 0.063
r0 = 60e3
step = 0.014
slope = 1
code = 4
end = ""

[[case]]
name = "falling_inside"
volts = 0.063
r0 = 60e3
step = 0.014
slope = -1
code = -4
end = ""

# c = -15.95: I(-16) = 1.00086 and I(-15) = 0.98312 uA, an end code inside the range
[[case]]
name = "rising_end_inside"
volts = 0.0466
r0 = 60e3
step = 0.014
slope = 1
code = -16
end = ""

# every code gives less than 1.00 uA, at most 0.85911 uA at c = -16
[[case]]
name = "rising_above_range"
volts = 0.040
r0 = 60e3
step = 0.014
slope = 1
code = -16
end = "low"

# every code gives more than 1.00 uA, at least 1.23967 uA at c = +15
[[case]]
name = "rising_below_range"
volts = 0.090
r0 = 60e3
step = 0.014
slope = 1
code = 15
end = "high"

# every code gives less than 1.00 uA, at most 0.84388 uA at c = +15
[[case]]
name = "falling_above_range"
volts = 0.040
r0 = 60e3
step = 0.014
slope = -1
code = 15
end = "high"

# every code gives more than 1.00 uA, at least 1.22549 uA at c = -16
[[case]]
name = "falling_below_range"
volts = 0.090
r0 = 60e3
step = 0.014
slope = -1
code = -16
end = "low"
