// =============================================================================
// trim_check.sv: trim codes of the package's rule
// =============================================================================

module trim_check;
  import tildar_pkg::*;

  int unsigned differences [6] = '{10, 61, 76, 92, 152, 2000};

  initial begin
    foreach (differences[k])
      $display("%0d %0d", differences[k], trim_code(differences[k]));
    $finish;
  end
endmodule
