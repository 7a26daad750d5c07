[[spec]]
name = "vth0_difference"
figure = "device_check.dvth0"
max = 0.002
unit = "V"

[[spec]]
name = "dibl_long"
figure = "device_check.dibl_long"
max = 0.005
unit = "V/V"
stretch = true

[[goal]]
figure = "sigma_id_error_pct"
max = 20
