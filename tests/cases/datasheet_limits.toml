[[spec]]
name = "output"
figure = "dc.ia_na"
min = 74.1
max = 133.3
unit = "nA"
about = "output A at the nominal code"

[[spec]]
name = "error"
figure = "trim.error_a_pct"
min = -4
max = 4
unit = "%"
about = "output A after the trim"
samples = 3

[[spec]]
name = "reach"
figure = "trimdac.reach_down_pct"
min = 25
unit = "%"
about = "trim range down"
corners = ["tt"]

[[spec]]
name = "compliance"
figure = "compliance.deviation_pct"
max = 1
unit = "%"
about = "deviation over 0.3 to 1.3 V"
corners = ["ss"]

[[spec]]
name = "agreement"
figure = "model.max_error_pct"
max = 2
unit = "%"
about = "model against transistors"
corners = ["tt"]

[[spec]]
name = "gain"
figure = "loop.gain"
max = 0.8
about = "return ratio peak"
stretch = true
