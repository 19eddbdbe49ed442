# hand-made corners and rows for the wire-load report's tests
kind = "models"
kit = "asap7"

[[corner]]
name = "tt"
process = "tt"
vdd = 0.70
temp = 25
params = { res_scale = 1.0, cap_scale = 1.0, wire_c = 0.15e-15 }

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 0.665
temp = 105
params = { res_scale = 1.2, cap_scale = 1.2, wire_c = 0.15e-15 }

[[spec]]
name = "pd_cp_gain"
figure = "pd_cp.gain_na_per_ps"
min = 70
max = 90
unit = "nA/ps"
corners = ["tt"]
reason = "judged at the typical corner alone in this test"

[[spec]]
name = "logic_bench"
figure = "logic.failures"
max = 0
corners = ["tt"]
reason = "the logic bench simulates no analog corner"
