Written by `python3 -m batwire.satrimrun` from the run that README.md describes.

| Sample | Seed | trim_a | trim_b | cal_fail | residual_a_mv | residual_b_mv | residual_mv | duty_error_a_ps | duty_error_b_ps | decision_ps | CPU (s) | Result |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 1 | 16 | 16 | 0 | -2.35 | -5.69 | 5.69 | 9.3 | 8.4 | 216 | 85 | pass |
| 2 | 2 | 16 | 15 | 0 | -9.19 | -14.85 | 14.85 | -9.1 | 23.8 | 218 | 86 | miss |
| 3 | 3 | 15 | 16 | 0 | -11.81 | -11.58 | 11.81 | -21.9 | 35.5 | 218 | 77 | pass |

| Figure | Worst | Mean | Sigma |
|---|---|---|---|
| residual_a_mv | -11.81 | -7.78 | 4.88 |
| residual_b_mv | -14.85 | -10.71 | 4.64 |
| residual_mv | 14.85 | 10.78 | 4.66 |
| duty_error_a_ps | -21.90 | -7.23 | 15.68 |
| duty_error_b_ps | 35.46 | 22.56 | 13.58 |
| duty_error_ps | 35.46 | 22.86 | 13.11 |
| decision_ps | 217.90 | 217.17 | 1.10 |
| cpu_seconds | 85.70 | 82.53 | 4.97 |

3 of 3 samples gave figures, 0 failed to run, and 1 missed the limit of 12 mV or failed calibration.
