# Qref names after the split into two instances

With xq1 and xq2 drawn, the extracted core matched LVS but named the four reference devices X168, X169, X172 and X174 (signoff extract, before fb620cb), so @q.xcore.xmirra_xq1.qnpn13g2[ic] in bias_loop would name nothing. signoff keeps a device's schematic name only where its terminal nets identify it, and xq1 and xq2 share ref, base and gnd. Each Qref emitter net is now labelled in the top cell (xmirra_emit1, xmirra_emit2, xmirrb_emit1, xmirrb_emit2), and the extraction names Xmirra_xq1 to Xmirrb_xq2.
