# Probes inside the extracted core

The first whole run on the extracted core (.ci/run at commit d254a86) failed p1db with "no such vector xdut.xcore.xcella.mid", and antiphase reported that its base kicks left no difference to follow. signoff rewrites a probe such as xcore.xmirra.base to the extracted name xcore.xmirra_base only where the instance in front of it is a listed cell, and in p1db and antiphase the core sits inside pa_driver, which is not listed. The kick sources therefore drove new floating nodes, and the p1db probes named nothing. Both benches now name the labelled nets of the flat core (xdut.xcore.xcella_mid, xcella_emit1, xcella_base1, xcellb_base1), and antiphase gives 0.002 to 0.020 at the four corners (whole run at 5d687c5). bias_loop names Qref by its extracted instance, xmirra_xq, for the same reason.
