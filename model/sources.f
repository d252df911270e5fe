model/parameters.sv
model/vco.sv
model/converter.sv
model/window.sv
model/startup.sv
model/agrilo_model.sv
rtl/dcm_ctrl.sv
