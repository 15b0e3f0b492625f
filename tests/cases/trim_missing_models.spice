* header whose model file is missing
.include /nonexistent/sky130A/models_fet.spice
.temp 27
.param vdd=1.8
