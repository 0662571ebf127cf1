[[spec]]
name = "rx"
figure = "rx.rx_ohm"
max = 100
unit = "ohm"
about = "X input impedance at 1 MHz"

[[spec]]
name = "function"
figure = "system.gain"
min = 0.95
max = 1.05
about = "5 MHz gain"

[[spec]]
name = "trim_code"
figure = "trim.code"
samples = 8
stretch = true
about = "trim code, printed for each seed"

[[spec]]
name = "function_typical"
figure = "system.gain"
min = 0.98
max = 1.02
corners = ["tt"]
about = "5 MHz gain"
