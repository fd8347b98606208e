# Convergence run CV2 at slow_1p08V_125C

Command: `lutra converge sg13g2_dfrbp_1 sg13g2_dfrbpq_2 --corner slow_1p08V_125C --name CV2 --settings 20e-12/1e-4 --settings 20e-12/1e-5 --settings 1e-12/1e-6`

Each point is searched by the characterisation's method under each settings below. A difference is the value less the value at the fine settings, in ps.

| Settings | Searches | Simulations | CPU s | Largest difference from the fine settings | Largest difference from the reference |
|---|---|---|---|---|---|
| 20 ps, reltol 1e-4 | 80 | 1643 | 1103 | -2.00 at sg13g2_dfrbp_1/D/hold_rising/fall_constraint@2.507400,2.507400 | -2.00 at sg13g2_dfrbp_1/D/hold_rising/fall_constraint@2.507400,2.507400 |
| 20 ps, reltol 1e-5 | 80 | 1710 | 1166 | -0.50 at sg13g2_dfrbp_1/D/hold_rising/rise_constraint@2.507400,2.507400 | -0.50 at sg13g2_dfrbp_1/D/hold_rising/rise_constraint@2.507400,2.507400 |
| 1 ps, reltol 1e-6 | 80 | 1717 | 7400 | +0.25 at sg13g2_dfrbp_1/D/hold_rising/rise_constraint@0.018600,2.507400 | +0.00 at sg13g2_dfrbp_1/D/hold_rising/rise_constraint@0.018600,0.018600 |
| 2 ps, reltol 1e-5 | 80 | 1714 | 3392 | +0.00 at sg13g2_dfrbp_1/D/hold_rising/rise_constraint@0.018600,0.018600 | -0.25 at sg13g2_dfrbp_1/D/hold_rising/rise_constraint@0.018600,2.507400 |

| Point | 20 ps, reltol 1e-4 | 20 ps, reltol 1e-5 | 1 ps, reltol 1e-6 | 2 ps, reltol 1e-5 |
|---|---|---|---|---|
| sg13g2_dfrbp_1/D/hold_rising/rise_constraint@0.018600,0.018600 | -59.50 (+0.00) | -59.50 (+0.00) | -59.50 (+0.00) | -59.50 |
| sg13g2_dfrbp_1/D/hold_rising/rise_constraint@0.018600,2.507400 | -375.25 (-0.25) | -374.75 (+0.25) | -374.75 (+0.25) | -375.00 |
| sg13g2_dfrbp_1/D/hold_rising/rise_constraint@2.507400,0.018600 | 79.25 (+0.75) | 78.50 (+0.00) | 78.50 (+0.00) | 78.50 |
| sg13g2_dfrbp_1/D/hold_rising/rise_constraint@2.507400,2.507400 | -389.75 (-1.25) | -389.00 (-0.50) | -388.50 (+0.00) | -388.50 |
| sg13g2_dfrbp_1/D/hold_rising/fall_constraint@0.018600,0.018600 | -26.50 (+0.00) | -26.50 (+0.00) | -26.50 (+0.00) | -26.50 |
| sg13g2_dfrbp_1/D/hold_rising/fall_constraint@0.018600,2.507400 | -410.00 (+0.50) | -410.25 (+0.25) | -410.50 (+0.00) | -410.50 |
| sg13g2_dfrbp_1/D/hold_rising/fall_constraint@2.507400,0.018600 | 293.00 (-0.50) | 293.25 (-0.25) | 293.50 (+0.00) | 293.50 |
| sg13g2_dfrbp_1/D/hold_rising/fall_constraint@2.507400,2.507400 | -297.50 (-2.00) | -296.00 (-0.50) | -295.50 (+0.00) | -295.50 |
| sg13g2_dfrbp_1/D/setup_rising/rise_constraint@0.018600,0.018600 | 211.25 (-0.25) | 211.50 (+0.00) | 211.50 (+0.00) | 211.50 |
| sg13g2_dfrbp_1/D/setup_rising/rise_constraint@0.018600,2.507400 | 836.00 (+0.25) | 835.75 (+0.00) | 835.75 (+0.00) | 835.75 |
| sg13g2_dfrbp_1/D/setup_rising/rise_constraint@2.507400,0.018600 | -13.00 (-0.75) | -12.25 (+0.00) | -12.00 (+0.25) | -12.25 |
| sg13g2_dfrbp_1/D/setup_rising/rise_constraint@2.507400,2.507400 | 507.00 (-0.25) | 507.25 (+0.00) | 507.25 (+0.00) | 507.25 |
| sg13g2_dfrbp_1/D/setup_rising/fall_constraint@0.018600,0.018600 | 196.50 (-0.25) | 196.75 (+0.00) | 196.75 (+0.00) | 196.75 |
| sg13g2_dfrbp_1/D/setup_rising/fall_constraint@0.018600,2.507400 | 880.75 (+0.00) | 880.75 (+0.00) | 881.00 (+0.25) | 880.75 |
| sg13g2_dfrbp_1/D/setup_rising/fall_constraint@2.507400,0.018600 | -208.50 (+0.50) | -208.75 (+0.25) | -208.75 (+0.25) | -209.00 |
| sg13g2_dfrbp_1/D/setup_rising/fall_constraint@2.507400,2.507400 | 474.75 (+0.75) | 474.25 (+0.25) | 474.00 (+0.00) | 474.00 |
| sg13g2_dfrbp_1/RESET_B/recovery_rising/rise_constraint@0.018600,0.018600 | 226.25 (+0.25) | 226.00 (+0.00) | 226.00 (+0.00) | 226.00 |
| sg13g2_dfrbp_1/RESET_B/recovery_rising/rise_constraint@0.018600,2.507400 | 869.75 (+0.00) | 869.75 (+0.00) | 869.75 (+0.00) | 869.75 |
| sg13g2_dfrbp_1/RESET_B/recovery_rising/rise_constraint@2.507400,0.018600 | 2.25 (-0.75) | 2.75 (-0.25) | 3.00 (+0.00) | 3.00 |
| sg13g2_dfrbp_1/RESET_B/recovery_rising/rise_constraint@2.507400,2.507400 | 574.50 (+0.00) | 574.50 (+0.00) | 574.50 (+0.00) | 574.50 |
| sg13g2_dfrbp_1/RESET_B/removal_rising/rise_constraint@0.018600,0.018600 | -174.75 (+0.00) | -174.75 (+0.00) | -174.75 (+0.00) | -174.75 |
| sg13g2_dfrbp_1/RESET_B/removal_rising/rise_constraint@0.018600,2.507400 | -774.75 (+0.25) | -774.75 (+0.25) | -775.00 (+0.00) | -775.00 |
| sg13g2_dfrbp_1/RESET_B/removal_rising/rise_constraint@2.507400,0.018600 | 10.75 (+0.50) | 10.25 (+0.00) | 10.25 (+0.00) | 10.25 |
| sg13g2_dfrbp_1/RESET_B/removal_rising/rise_constraint@2.507400,2.507400 | -550.25 (-0.50) | -549.75 (+0.00) | -549.75 (+0.00) | -549.75 |
| sg13g2_dfrbp_1/CLK/min_pulse_width/rise_constraint@0.018600,0.018600 | 171.75 (+0.00) | 171.75 (+0.00) | 171.75 (+0.00) | 171.75 |
| sg13g2_dfrbp_1/CLK/min_pulse_width/rise_constraint@2.507400,2.507400 | 860.50 (+0.00) | 860.50 (+0.00) | 860.50 (+0.00) | 860.50 |
| sg13g2_dfrbp_1/CLK/min_pulse_width/fall_constraint@0.018600,0.018600 | 240.50 (-0.25) | 240.75 (+0.00) | 240.75 (+0.00) | 240.75 |
| sg13g2_dfrbp_1/CLK/min_pulse_width/fall_constraint@2.507400,2.507400 | 664.00 (+0.00) | 664.00 (+0.00) | 664.00 (+0.00) | 664.00 |
| sg13g2_dfrbp_1/RESET_B/min_pulse_width/fall_constraint@0.018600,0.018600 | 172.50 (-0.50) | 173.00 (+0.00) | 173.00 (+0.00) | 173.00 |
| sg13g2_dfrbp_1/RESET_B/min_pulse_width/fall_constraint@2.507400,2.507400 | 1259.75 (-1.50) | 1260.75 (-0.50) | 1261.25 (+0.00) | 1261.25 |
| sg13g2_dfrbpq_2/D/hold_rising/rise_constraint@0.018600,0.018600 | -75.50 (+0.00) | -75.50 (+0.00) | -75.50 (+0.00) | -75.50 |
| sg13g2_dfrbpq_2/D/hold_rising/rise_constraint@0.018600,2.507400 | -441.00 (-0.75) | -440.00 (+0.25) | -440.00 (+0.25) | -440.25 |
| sg13g2_dfrbpq_2/D/hold_rising/rise_constraint@2.507400,0.018600 | 72.75 (+0.50) | 72.25 (+0.00) | 72.25 (+0.00) | 72.25 |
| sg13g2_dfrbpq_2/D/hold_rising/rise_constraint@2.507400,2.507400 | -400.75 (-1.50) | -399.75 (-0.50) | -399.25 (+0.00) | -399.25 |
| sg13g2_dfrbpq_2/D/hold_rising/fall_constraint@0.018600,0.018600 | -29.50 (+0.25) | -29.75 (+0.00) | -29.75 (+0.00) | -29.75 |
| sg13g2_dfrbpq_2/D/hold_rising/fall_constraint@0.018600,2.507400 | -432.00 (+0.50) | -432.50 (+0.00) | -432.50 (+0.00) | -432.50 |
| sg13g2_dfrbpq_2/D/hold_rising/fall_constraint@2.507400,0.018600 | 295.00 (-0.25) | 295.25 (+0.00) | 295.25 (+0.00) | 295.25 |
| sg13g2_dfrbpq_2/D/hold_rising/fall_constraint@2.507400,2.507400 | -293.75 (-1.50) | -292.50 (-0.25) | -292.25 (+0.00) | -292.25 |
| sg13g2_dfrbpq_2/D/setup_rising/rise_constraint@0.018600,0.018600 | 209.25 (-0.25) | 209.50 (+0.00) | 209.50 (+0.00) | 209.50 |
| sg13g2_dfrbpq_2/D/setup_rising/rise_constraint@0.018600,2.507400 | 829.25 (+0.00) | 829.00 (-0.25) | 829.25 (+0.00) | 829.25 |
| sg13g2_dfrbpq_2/D/setup_rising/rise_constraint@2.507400,0.018600 | -13.75 (-0.50) | -13.25 (+0.00) | -13.00 (+0.25) | -13.25 |
| sg13g2_dfrbpq_2/D/setup_rising/rise_constraint@2.507400,2.507400 | 507.50 (+0.00) | 507.50 (+0.00) | 507.50 (+0.00) | 507.50 |
| sg13g2_dfrbpq_2/D/setup_rising/fall_constraint@0.018600,0.018600 | 191.00 (-0.25) | 191.25 (+0.00) | 191.50 (+0.25) | 191.25 |
| sg13g2_dfrbpq_2/D/setup_rising/fall_constraint@0.018600,2.507400 | 868.00 (-0.25) | 868.25 (+0.00) | 868.25 (+0.00) | 868.25 |
| sg13g2_dfrbpq_2/D/setup_rising/fall_constraint@2.507400,0.018600 | -212.00 (+0.50) | -212.50 (+0.00) | -212.50 (+0.00) | -212.50 |
| sg13g2_dfrbpq_2/D/setup_rising/fall_constraint@2.507400,2.507400 | 469.25 (+0.75) | 468.50 (+0.00) | 468.50 (+0.00) | 468.50 |
| sg13g2_dfrbpq_2/RESET_B/recovery_rising/rise_constraint@0.018600,0.018600 | 224.25 (+0.00) | 224.25 (+0.00) | 224.25 (+0.00) | 224.25 |
| sg13g2_dfrbpq_2/RESET_B/recovery_rising/rise_constraint@0.018600,2.507400 | 860.50 (+0.50) | 860.00 (+0.00) | 860.00 (+0.00) | 860.00 |
| sg13g2_dfrbpq_2/RESET_B/recovery_rising/rise_constraint@2.507400,0.018600 | 1.25 (-0.50) | 1.75 (+0.00) | 1.75 (+0.00) | 1.75 |
| sg13g2_dfrbpq_2/RESET_B/recovery_rising/rise_constraint@2.507400,2.507400 | 575.25 (+0.50) | 574.75 (+0.00) | 574.75 (+0.00) | 574.75 |
| sg13g2_dfrbpq_2/RESET_B/removal_rising/rise_constraint@0.018600,0.018600 | -171.00 (+0.00) | -171.00 (+0.00) | -170.75 (+0.25) | -171.00 |
| sg13g2_dfrbpq_2/RESET_B/removal_rising/rise_constraint@0.018600,2.507400 | -767.00 (+0.25) | -767.00 (+0.25) | -767.25 (+0.00) | -767.25 |
| sg13g2_dfrbpq_2/RESET_B/removal_rising/rise_constraint@2.507400,0.018600 | 14.50 (+0.25) | 14.25 (+0.00) | 14.25 (+0.00) | 14.25 |
| sg13g2_dfrbpq_2/RESET_B/removal_rising/rise_constraint@2.507400,2.507400 | -544.75 (-0.75) | -544.00 (+0.00) | -544.00 (+0.00) | -544.00 |
| sg13g2_dfrbpq_2/CLK/min_pulse_width/rise_constraint@0.018600,0.018600 | 135.75 (+0.00) | 135.75 (+0.00) | 135.75 (+0.00) | 135.75 |
| sg13g2_dfrbpq_2/CLK/min_pulse_width/rise_constraint@2.507400,2.507400 | 822.25 (-0.25) | 822.25 (-0.25) | 822.50 (+0.00) | 822.50 |
| sg13g2_dfrbpq_2/CLK/min_pulse_width/fall_constraint@0.018600,0.018600 | 235.25 (-0.25) | 235.50 (+0.00) | 235.50 (+0.00) | 235.50 |
| sg13g2_dfrbpq_2/CLK/min_pulse_width/fall_constraint@2.507400,2.507400 | 662.00 (-0.25) | 662.00 (-0.25) | 662.25 (+0.00) | 662.25 |
| sg13g2_dfrbpq_2/RESET_B/min_pulse_width/fall_constraint@0.018600,0.018600 | 167.00 (-0.25) | 167.25 (+0.00) | 167.25 (+0.00) | 167.25 |
| sg13g2_dfrbpq_2/RESET_B/min_pulse_width/fall_constraint@2.507400,2.507400 | 1239.50 (-2.00) | 1241.00 (-0.50) | 1241.50 (+0.00) | 1241.50 |
