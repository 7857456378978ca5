* includes itself: ngspice follows the include until its stack overflows and the process dies (SIGSEGV)
.include self_include.sp
