# Convergence run CV4 at slow_1p08V_125C

Command: `lutra converge sg13g2_dfrbp_1 sg13g2_dfrbpq_2 --corner slow_1p08V_125C --name CV4 --settings 20e-12/1e-4 --settings 20e-12/1e-5 --settings 1e-12/1e-6 --at sg13g2_dfrbp_1/D/hold_rising/rise_constraint@0.4,1.7537 --at sg13g2_dfrbp_1/D/hold_rising/rise_constraint@0.25,1.7537 --at sg13g2_dfrbp_1/D/hold_rising/rise_constraint@0.25,1.0 --at sg13g2_dfrbpq_2/D/hold_rising/rise_constraint@0.4,2.5074 --at sg13g2_dfrbpq_2/D/hold_rising/rise_constraint@0.25,2.5074 --at sg13g2_dfrbpq_2/D/hold_rising/rise_constraint@0.4,1.7537`

Each point is searched by the characterisation's method under each settings below. A difference is the value less the value at the fine settings, in ps.

| Settings | Searches | Simulations | CPU s | Largest difference from the fine settings | Largest difference from the reference |
|---|---|---|---|---|---|
| 20 ps, reltol 1e-4 | 6 | 157 | 151 | -4.00 at sg13g2_dfrbpq_2/D/hold_rising/rise_constraint@0.400000,2.507400 | -4.00 at sg13g2_dfrbp_1/D/hold_rising/rise_constraint@0.400000,1.753700 |
| 20 ps, reltol 1e-5 | 6 | 0 | 1 | -0.75 at sg13g2_dfrbpq_2/D/hold_rising/rise_constraint@0.400000,2.507400 | -0.75 at sg13g2_dfrbp_1/D/hold_rising/rise_constraint@0.400000,1.753700 |
| 1 ps, reltol 1e-6 | 6 | 150 | 865 | +0.25 at sg13g2_dfrbp_1/D/hold_rising/rise_constraint@0.400000,1.753700 | +0.00 at sg13g2_dfrbp_1/D/hold_rising/rise_constraint@0.400000,1.753700 |
| 2 ps, reltol 1e-5 | 6 | 146 | 463 | +0.00 at sg13g2_dfrbp_1/D/hold_rising/rise_constraint@0.400000,1.753700 | -0.25 at sg13g2_dfrbp_1/D/hold_rising/rise_constraint@0.400000,1.753700 |

| Point | 20 ps, reltol 1e-4 | 20 ps, reltol 1e-5 | 1 ps, reltol 1e-6 | 2 ps, reltol 1e-5 |
|---|---|---|---|---|
| sg13g2_dfrbp_1/D/hold_rising/rise_constraint@0.400000,1.753700 | -361.75 (-3.75) | -358.50 (-0.50) | -357.75 (+0.25) | -358.00 |
| sg13g2_dfrbp_1/D/hold_rising/rise_constraint@0.250000,1.753700 | -338.00 (-3.00) | -335.25 (-0.25) | -334.75 (+0.25) | -335.00 |
| sg13g2_dfrbp_1/D/hold_rising/rise_constraint@0.250000,1.000000 | -262.75 (-3.00) | -260.00 (-0.25) | -259.50 (+0.25) | -259.75 |
| sg13g2_dfrbpq_2/D/hold_rising/rise_constraint@0.400000,2.507400 | -473.00 (-4.00) | -469.75 (-0.75) | -469.00 (+0.00) | -469.00 |
| sg13g2_dfrbpq_2/D/hold_rising/rise_constraint@0.250000,2.507400 | -458.00 (-3.00) | -455.25 (-0.25) | -454.75 (+0.25) | -455.00 |
| sg13g2_dfrbpq_2/D/hold_rising/rise_constraint@0.400000,1.753700 | -398.25 (-3.00) | -395.50 (-0.25) | -395.00 (+0.25) | -395.25 |
