read: the macro through its array (test case)
.include spice/array.sp
Xdut a b c sram16x16
.end
