`timescale 1ns / 1ps

package model_plusargs;

  function automatic real required_real(input string name);
    real value;
    if (!$value$plusargs({name, "=%f"}, value))
      $fatal(1, "+%s is missing", name);
    return value;
  endfunction

  function automatic logic [63:0] required_seed();
    logic [63:0] value;
    if (!$value$plusargs("seed=%d", value))
      $fatal(1, "+seed is missing");
    return value;
  endfunction

endpackage
