# pa_ctrl flow core size

The first flow run of pa_ctrl stopped in the power grid step with PDN-0185, insufficient width (52.92 um) for the straps on TopMetal2 (flow bench, working tree that was committed as b63c5dd). At a core utilisation of 25 % the 824 um² of synthesised cells gave a core of about 53 um, too narrow for the platform grid's TopMetal2 straps at their 75.6 um pitch and 13.6 um offset. The configuration now fixes a 105 um core inside a 140 um die, and the routed block fills 11 % of it (1185 um² after hold repair). The flow then finishes with no routing violation, and the whole flow bench takes about 50 s on 2 cores. KLayout's minimal rule deck on the final GDS, run once outside the bench with the flow's drc target, reports only the 15 density rules of active, poly, Metal1 to Metal5 and TopMetal, which a block this small cannot meet without fill, and the flow_drc row counts routing violations only.
