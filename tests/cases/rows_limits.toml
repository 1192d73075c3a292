# Test limits included by rows_main.toml
kind = "models"

[[spec]]
name = "power"
figure = "notch.supply_power_mw"
max = 6
corners = ["tt"]
