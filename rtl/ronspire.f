rtl/ronspire_mash.sv
rtl/ronspire_requantiser.sv
rtl/ronspire_ctrl.sv
