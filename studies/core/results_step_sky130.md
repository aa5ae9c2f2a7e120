# Core study results, SKY130: the sweep bench's transient step

Written by studies/core/collect.py --steps from the post logs of the runs that the core study lists (doc/studies/core.rst, section 2), each `signoff sim` of one step variant at one corner. Run the script again rather than edit.

## 1 Code sweep

INL and DNL in LSB over the 16 codes, at out and at the core's own zero crossing.

| Variant | Corner | INL at out | DNL at out | INL at core | DNL at core | Delay of code 0 (ps) |
|---|---|---|---|---|---|---|
| step_5p | tt | +0.000 to +0.184 | -0.070 to +0.053 | +0.000 to +0.278 | -0.068 to +0.148 | 1182.6 |
| step_5p | ff_cold | +0.000 to +0.304 | -0.092 to +0.101 | +0.000 to +0.359 | -0.114 to +0.183 | 1014.2 |
| step_5p | ss_cold | +0.000 to +0.217 | -0.079 to +0.072 | +0.000 to +0.394 | -0.105 to +0.188 | 1337.5 |
| step_5p | ss_hot | -0.006 to +0.056 | -0.035 to +0.022 | +0.000 to +0.217 | -0.041 to +0.116 | 1406.1 |
| step_5p | nfast_pslow_hot | +0.000 to +0.143 | -0.043 to +0.041 | +0.000 to +0.224 | -0.033 to +0.113 | 1290.3 |
| step_5p | nslow_pfast_cold | +0.000 to +0.262 | -0.084 to +0.088 | +0.000 to +0.373 | -0.105 to +0.189 | 1094.3 |
| step_15p | tt | +0.000 to +0.173 | -0.070 to +0.067 | +0.000 to +0.278 | -0.068 to +0.146 | 1185.7 |
| step_15p | ff_cold | +0.000 to +0.295 | -0.085 to +0.102 | +0.000 to +0.358 | -0.112 to +0.180 | 1017.7 |
| step_15p | ss_cold | +0.000 to +0.238 | -0.106 to +0.067 | +0.000 to +0.395 | -0.104 to +0.186 | 1339.9 |
| step_15p | ss_hot | -0.020 to +0.055 | -0.028 to +0.029 | +0.000 to +0.217 | -0.041 to +0.115 | 1408.4 |
| step_15p | nfast_pslow_hot | +0.000 to +0.159 | -0.062 to +0.045 | +0.000 to +0.224 | -0.032 to +0.112 | 1291.4 |
| step_15p | nslow_pfast_cold | -0.009 to +0.228 | -0.059 to +0.105 | +0.000 to +0.373 | -0.105 to +0.187 | 1098.6 |
| step_20p | tt | -0.018 to +0.159 | -0.075 to +0.077 | +0.000 to +0.278 | -0.068 to +0.148 | 1188.5 |
| step_20p | ff_cold | +0.000 to +0.287 | -0.070 to +0.087 | +0.000 to +0.357 | -0.111 to +0.178 | 1021.6 |
| step_20p | ss_cold | +0.000 to +0.227 | -0.067 to +0.061 | +0.000 to +0.395 | -0.104 to +0.187 | 1342.7 |
| step_20p | ss_hot | -0.027 to +0.059 | -0.031 to +0.040 | +0.000 to +0.217 | -0.041 to +0.114 | 1410.3 |
| step_20p | nfast_pslow_hot | +0.000 to +0.163 | -0.049 to +0.036 | +0.000 to +0.224 | -0.033 to +0.111 | 1292.9 |
| step_20p | nslow_pfast_cold | +0.000 to +0.267 | -0.091 to +0.112 | +0.000 to +0.372 | -0.103 to +0.185 | 1101.0 |

## 2 Change against the 5 ps step

The largest change over the 16 codes, in LSB, of INL and DNL at out and at the core, and the change of code 0's delay, of each step variant against step_5p at the same corner.

| Variant | Corner | INL at out | DNL at out | INL at core | DNL at core | Delay of code 0 (ps) |
|---|---|---|---|---|---|---|
| step_15p | tt | 0.019 | 0.019 | 0.002 | 0.002 | +3.03 |
| step_15p | ff_cold | 0.029 | 0.018 | 0.004 | 0.002 | +3.51 |
| step_15p | ss_cold | 0.028 | 0.047 | 0.002 | 0.002 | +2.43 |
| step_15p | ss_hot | 0.021 | 0.025 | 0.001 | 0.001 | +2.25 |
| step_15p | nfast_pslow_hot | 0.023 | 0.018 | 0.002 | 0.001 | +1.03 |
| step_15p | nslow_pfast_cold | 0.036 | 0.032 | 0.003 | 0.002 | +4.30 |
| step_20p | tt | 0.039 | 0.039 | 0.001 | 0.001 | +5.83 |
| step_20p | ff_cold | 0.082 | 0.060 | 0.008 | 0.010 | +7.39 |
| step_20p | ss_cold | 0.068 | 0.059 | 0.002 | 0.002 | +5.24 |
| step_20p | ss_hot | 0.041 | 0.028 | 0.003 | 0.002 | +4.15 |
| step_20p | nfast_pslow_hot | 0.028 | 0.033 | 0.002 | 0.002 | +2.51 |
| step_20p | nslow_pfast_cold | 0.064 | 0.081 | 0.010 | 0.013 | +6.69 |
