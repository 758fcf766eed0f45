# OpenVAF and ceil()

The first compile of model/pa_driver.va stopped with an OpenVAF crash, "intrinsic llvm.ceil.f64 not found" (openvaf on the working tree that was committed as 2bd5902, before 2bd5902). The model wrapped the phase left after the resonator into one turn with ceil(), and the installed OpenVAF has no back end for that intrinsic. The wrap is now a single comparison, which is enough because phase_deg is limited to 180 degrees either way and the resonator adds less than 90. The model has compiled and run at every corner since (make model-curves at 2bd5902).
