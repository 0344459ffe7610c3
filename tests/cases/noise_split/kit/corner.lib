* Corner library of a small kit for the noise split tests

.LIB typ
.param rsh_poly = 260.0
.include mod.lib
.ENDL typ
