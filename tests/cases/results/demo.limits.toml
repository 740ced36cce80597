# The included part of the case: one row with both limits and a 3 sigma statistic
[[spec]]
name = "hold"
about = "Holding current"
figure = "holding.ihold_ma"
min = 40
max = 150
unit = "mA"
samples = 12
statistic = "3sigma"
