* trim_target.sp  target of the 27 C trim search

* ITEST and the core rail current at tt, 27 C, code 8 and IREF of 10 uA,
* without mismatch, with lna_core, lna_xcap and cm_sense extracted and the
* other cells from their schematics. Printed as itest_code8_ua and
* icore_code8_ua by: signoff sim signoff/nyala_front.toml trim --corner tt --samples 0
.csparam itest_target = 70.395e-6
.csparam icore_target = 703.95e-6
