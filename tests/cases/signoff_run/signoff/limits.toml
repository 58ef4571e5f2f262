[[spec]]
name = "vref"
figure = "function.vref_v"
min = 1.176
max = 1.224
about = "VREF after power-up"

[[spec]]
name = "startup"
figure = "startup.settle_us"
max = 500
about = "Start-up time"
