package ronspire_model_settings;
  timeunit 1ps;
  timeprecision 1fs;

  // a plusarg PREFIX NAME=VALUE overrides a model parameter, so fitted values need no source edit
  function automatic real setting(input string prefix, input string name, input real value);
    real given;
    if (prefix != "" && $value$plusargs({prefix, name, "=%f"}, given)) return given;
    return value;
  endfunction

endpackage
