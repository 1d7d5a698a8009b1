# Two layout builds at once broke each other's PCells

## What failed

Three `make layout` runs started together in separate clones: two stopped with a PCell process
that exited 1 (`nmosHV`), and the third passed. Run one at a time, every build passed. A fault
run that rebuilds the layout in a copy while another build runs would have failed the same way.

## Cause

The kit's PCell library preprocesses each of its device modules into the temporary folder under
a fixed name (`via_stack_code_pre.py` and so on), imports it and deletes it. A second process
that imports the library at the same moment finds the file gone (`FileNotFoundError`).

## Fix

layout/pcell.py gives every PCell process a temporary folder of its own and removes it at exit.
Three builds at once, three times over, then passed, and the GDS was byte for byte the one built
alone.
