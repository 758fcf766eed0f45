# Rugged drive at the slow corners

The rugged bench ran at ss_cold and ss_hot with VCC at 1.6 V (`make rugged-slow`, commit 958ffee, on the extracted core). A load whose transient stopped has no figure, and its stop is listed below the table.

The figures of each run are given in the next table.

| figure | ss_cold | ss_hot |
|---|---|---|
| p1db_dbm | 8.8511 | 8.9732 |
| p1db_in_dbm | -6.4903 | -5.4985 |
| gain_ss_db | 16.3414 | 15.4717 |
| margin_db | 3.4903 | 2.4985 |
| vce_cb_a_z50_v | 1.6525 | 1.4988 |
| vce_cb_a_z50_settled_v | 1.6219 | 1.4731 |
| vce_cb_b_z50_v | 1.6508 | 1.4971 |
| vce_cb_b_z50_settled_v | 1.6203 | 1.4714 |
| veb_rev_z50_v | -0.0954 | -0.0395 |
| veb_rev_z50_settled_v | -0.0954 | -0.0432 |
| vce_cb_a_p0_v | 1.5395 | 1.4251 |
| vce_cb_a_p0_settled_v | 1.4816 | 1.3807 |
| vce_cb_b_p0_v | 1.5381 | 1.4255 |
| vce_cb_b_p0_settled_v | 1.4817 | 1.3812 |
| veb_rev_p0_v | 0.0812 | 0.1045 |
| veb_rev_p0_settled_v | 0.0812 | 0.0900 |
| vce_cb_a_p90_v | 1.4308 | 1.3044 |
| vce_cb_a_p90_settled_v | 1.3630 | 1.2175 |
| vce_cb_b_p90_v | 1.4293 | 1.3030 |
| vce_cb_b_p90_settled_v | 1.3615 | 1.2160 |
| veb_rev_p90_v | -0.1284 | -0.0553 |
| veb_rev_p90_settled_v | -0.1707 | -0.1047 |
| vce_cb_a_p180_v | 1.8662 | 1.7042 |
| vce_cb_a_p180_settled_v | 1.8007 | 1.6506 |
| vce_cb_b_p180_v | 1.8642 | 1.7022 |
| vce_cb_b_p180_settled_v | 1.7987 | 1.6486 |
| veb_rev_p180_v | -0.2892 | -0.2017 |
| veb_rev_p180_settled_v | -0.3008 | -0.2170 |
| vce_cb_a_p270_v | 1.9428 | 1.8062 |
| vce_cb_a_p270_settled_v | 1.8785 | 1.7652 |
| vce_cb_b_p270_v | 1.9411 | 1.8051 |
| vce_cb_b_p270_settled_v | 1.8768 | 1.7640 |
| veb_rev_p270_v | 0.0041 | 0.0388 |
| veb_rev_p270_settled_v | 0.0041 | 0.0388 |
| vce_cb_a_peak_v | 1.9428 | 1.8062 |
| vce_cb_a_settled_peak_v | 1.8785 | 1.7652 |
| vce_cb_b_peak_v | 1.9411 | 1.8051 |
| vce_cb_b_settled_peak_v | 1.8768 | 1.7640 |
| veb_rev_peak_v | 0.0812 | 0.1045 |
| veb_rev_settled_peak_v | 0.0812 | 0.0900 |
| CPU minutes | 5.9 | 5.0 |

## Failures

- ss_cold: none.
- ss_hot: none.

## Warnings

- ss_cold: The temperature limiting function received NaN. The run went on to the end of every load.
- ss_hot: The temperature limiting function received NaN. The run went on to the end of every load.
