Icarus limits in the logic testbench
====================================

Icarus Verilog 12 returned a wrong $isunknown on some concatenations of known bits and rejected assignment patterns to unpacked arrays in the self-checking testbench. The testbench finds x and z by a reduction XOR compared with 1'bx through case equality, and fills its tables element by element.
