# Convergence run CV3 at typ_1p20V_25C

Command: `lutra converge sg13g2_dfrbp_1 sg13g2_dfrbpq_2 --corner typ_1p20V_25C --name CV3 --settings 20e-12/1e-4 --settings 20e-12/1e-5 --settings 1e-12/1e-6 --at sg13g2_dfrbp_1/D/hold_rising/rise_constraint@0.4,2.5074 --at sg13g2_dfrbp_1/D/hold_rising/rise_constraint@0.25,2.5074 --at sg13g2_dfrbp_1/D/hold_rising/rise_constraint@0.25,1.7537 --at sg13g2_dfrbpq_2/D/hold_rising/rise_constraint@0.25,2.5074 --at sg13g2_dfrbpq_2/D/hold_rising/rise_constraint@0.8,2.5074 --at sg13g2_dfrbpq_2/D/hold_rising/rise_constraint@0.8,1.7537`

Each point is searched by the characterisation's method under each settings below. A difference is the value less the value at the fine settings, in ps.

| Settings | Searches | Simulations | CPU s | Largest difference from the fine settings | Largest difference from the reference |
|---|---|---|---|---|---|
| 20 ps, reltol 1e-4 | 6 | 133 | 133 | -2.25 at sg13g2_dfrbp_1/D/hold_rising/rise_constraint@0.400000,2.507400 | -2.50 at sg13g2_dfrbp_1/D/hold_rising/rise_constraint@0.250000,2.507400 |
| 20 ps, reltol 1e-5 | 6 | 0 | 1 | -0.25 at sg13g2_dfrbp_1/D/hold_rising/rise_constraint@0.400000,2.507400 | -0.50 at sg13g2_dfrbp_1/D/hold_rising/rise_constraint@0.250000,2.507400 |
| 1 ps, reltol 1e-6 | 6 | 125 | 810 | +0.25 at sg13g2_dfrbpq_2/D/hold_rising/rise_constraint@0.250000,2.507400 | +0.00 at sg13g2_dfrbp_1/D/hold_rising/rise_constraint@0.400000,2.507400 |
| 2 ps, reltol 1e-5 | 6 | 123 | 415 | +0.00 at sg13g2_dfrbp_1/D/hold_rising/rise_constraint@0.400000,2.507400 | -0.25 at sg13g2_dfrbpq_2/D/hold_rising/rise_constraint@0.250000,2.507400 |

| Point | 20 ps, reltol 1e-4 | 20 ps, reltol 1e-5 | 1 ps, reltol 1e-6 | 2 ps, reltol 1e-5 |
|---|---|---|---|---|
| sg13g2_dfrbp_1/D/hold_rising/rise_constraint@0.400000,2.507400 | -307.25 (-2.25) | -305.25 (-0.25) | -305.00 (+0.00) | -305.00 |
| sg13g2_dfrbp_1/D/hold_rising/rise_constraint@0.250000,2.507400 | -288.75 (-2.25) | -286.75 (-0.25) | -286.25 (+0.25) | -286.50 |
| sg13g2_dfrbp_1/D/hold_rising/rise_constraint@0.250000,1.753700 | -256.50 (-2.25) | -254.50 (-0.25) | -254.00 (+0.25) | -254.25 |
| sg13g2_dfrbpq_2/D/hold_rising/rise_constraint@0.250000,2.507400 | -323.50 (-1.75) | -321.75 (+0.00) | -321.50 (+0.25) | -321.75 |
| sg13g2_dfrbpq_2/D/hold_rising/rise_constraint@0.800000,2.507400 | -317.25 (-1.75) | -315.75 (-0.25) | -315.50 (+0.00) | -315.50 |
| sg13g2_dfrbpq_2/D/hold_rising/rise_constraint@0.800000,1.753700 | -264.25 (-1.75) | -262.75 (-0.25) | -262.50 (+0.00) | -262.50 |
