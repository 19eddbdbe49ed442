# hand-made configuration for the wire-load report's tests
include = "tests/cases/wire_load_limits.toml"
name = "ramtine"

[[bench]]
name = "pd_cp"
command = "python3 benches/pd_cp_mismatch.py"
cell = ["phase_detector", "charge_pump"]
minutes = 40

[[bench]]
name = "logic"
command = "python3 benches/logic.py"
no_corners = "the controller's bench simulates no analog corner"

[[spec]]
name = "pd_cp_static_error"
figure = "pd_cp.worst_static_error_abs_ps"
max = 5
unit = "ps"
