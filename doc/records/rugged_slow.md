# Rugged drive at the slow corners

The rugged bench ran at ss_cold and ss_hot with VCC at 1.6 V (`make rugged-slow`, commit e7c3ca6, on the extracted core). A load whose transient stopped has no figure, and its stop is listed below the table.

The figures of each run are given in the next table.

| figure | ss_cold | ss_hot |
|---|---|---|
| p1db_dbm | 9.4356 |  |
| p1db_in_dbm | -12.2255 |  |
| gain_ss_db | 22.6611 |  |
| margin_db | 9.2255 |  |
| vce_cb_a_z50_v | 3.2449 |  |
| vce_cb_a_z50_settled_v | 3.2116 |  |
| vce_cb_b_z50_v | 3.2426 |  |
| vce_cb_b_z50_settled_v | 3.2093 |  |
| veb_rev_z50_v | 1.3653 |  |
| veb_rev_z50_settled_v | 1.3653 |  |
| vce_cb_a_p0_v | 3.7608 | 3.5530 |
| vce_cb_a_p0_settled_v | 3.6168 | 3.1372 |
| vce_cb_b_p0_v | 3.7585 | 3.5512 |
| vce_cb_b_p0_settled_v | 3.6153 | 3.1356 |
| veb_rev_p0_v | 1.6892 | 1.6341 |
| veb_rev_p0_settled_v | 1.6892 | 1.5336 |
| vce_cb_a_p90_v | 3.2071 | 3.0332 |
| vce_cb_a_p90_settled_v | 3.0440 | 2.8179 |
| vce_cb_b_p90_v | 3.2056 | 3.0319 |
| vce_cb_b_p90_settled_v | 3.0432 | 2.8178 |
| veb_rev_p90_v | 1.5946 | 1.5630 |
| veb_rev_p90_settled_v | 1.5946 | 1.5630 |
| vce_cb_a_p180_v |  | 2.8506 |
| vce_cb_a_p180_settled_v |  | 2.7830 |
| vce_cb_b_p180_v |  | 2.8479 |
| vce_cb_b_p180_settled_v |  | 2.7803 |
| veb_rev_p180_v |  | 0.8996 |
| veb_rev_p180_settled_v |  | 0.8996 |
| vce_cb_a_p270_v |  | 3.5497 |
| vce_cb_a_p270_settled_v |  | 3.3020 |
| vce_cb_b_p270_v |  | 3.5469 |
| vce_cb_b_p270_settled_v |  | 3.2993 |
| veb_rev_p270_v |  | 1.3790 |
| veb_rev_p270_settled_v |  | 1.3008 |
| CPU minutes | 9.0 | 6.2 |

## Failures

- ss_cold: measurement failed: p180: rugged_load3.dat: the record ends at 23.603 ns of 50 ns, at -3.00 dBm; p270: rugged_load4.dat: the record ends at 40.353 ns of 50 ns, at -3.00 dBm
- ss_cold: The temperature limiting function received NaN.
- ss_cold: Timestep too small; time = 2.36027e-08, timestep = 6.25e-24: trouble with xdut.xdet.xq1:npn13g2_nx_vbic-instance q.xdut.xdet.xq1.qnpn13g2
- ss_cold: Timestep too small; time = 4.03527e-08, timestep = 6.25e-24: trouble with xdut.xcore.x132:npn13g2_nx_vbic-instance q.xdut.xcore.x132.qnpn13g2
- ss_hot: measurement failed: z50: rugged_load0.dat: the record ends at 140.125 ns of 210 ns, at -7.00 dBm
- ss_hot: The temperature limiting function received NaN.
- ss_hot: Timestep too small; time = 1.40125e-07, timestep = 6.25e-24: trouble with xdut.xcore.x129:npn13g2_nx_vbic-instance q.xdut.xcore.x129.qnpn13g2
