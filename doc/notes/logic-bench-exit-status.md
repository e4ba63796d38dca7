# Planted logic fault scored as a crash

With the patch `clear_only_counted` applied, the logic bench printed 434 failures and exited 1, and the testbench ended on `$fatal`. signoff's fault check reported that no item went from pass to fail, because it takes a command that exits non-zero, or prints a FATAL line, for a run that gave no value, and a run with no value is not a catch.

The testbench now ends on `$finish` after printing its count, and the bench scripts take `--row`, with which a measured count exits 0 and the row judges it. Run by hand, without `--row`, a mismatch still exits 1. A missing tool, a failed compile or a missing figure exits 1 in both cases. The fault check then reported the fault caught by `logic_bench`.
