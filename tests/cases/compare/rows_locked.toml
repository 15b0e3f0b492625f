# locked rows of the made-up configuration

[[spec]]
name = "current"
figure = "function.iout_ua"
min = 0.95

[[spec]]
name = "spread"
figure = "mismatch.iout_ua"
max = 0.02
samples = 200
