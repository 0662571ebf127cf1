[[spec]]
name = "rx"
figure = "rx.rx_ohm"
max = 100
unit = "ohm"

[[spec]]
name = "saturation"
figure = "op.sat_margin_mv"
min = 150
unit = "mV"
corners = ["ss"]

[[spec]]
name = "power"
figure = "system.power_mw"
max = 2.6
unit = "mW"
corners = ["tt"]
