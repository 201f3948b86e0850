// results
// Every failure prints exactly one FAIL line and every unknown output bit
// one UNKNOWN line, which bench/logic.py counts against the summary.
int checks = 0;
int failures = 0;
int unknowns = 0;

task automatic fail(string what);
  failures++;
  $display("FAIL %0.1f ns: %s", $realtime, what);
endtask

task automatic check(string what, bit ok);
  checks++;
  if (!ok) fail(what);
endtask

task automatic summary();
  $display("summary checks=%0d failures=%0d unknown_outputs=%0d", checks, failures, unknowns);
endtask
