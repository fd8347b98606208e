# Convergence run CV1 at typ_1p20V_25C

Command: `lutra converge sg13g2_dfrbp_1 sg13g2_dfrbpq_2 --corner typ_1p20V_25C --name CV1 --settings 20e-12/1e-4 --settings 20e-12/1e-5 --settings 1e-12/1e-6`

Each point is searched by the characterisation's method under each settings below. A difference is the value less the value at the fine settings, in ps.

| Settings | Searches | Simulations | CPU s | Largest difference from the fine settings | Largest difference from the reference |
|---|---|---|---|---|---|
| 20 ps, reltol 1e-4 | 80 | 1507 | 1072 | -1.50 at sg13g2_dfrbp_1/D/hold_rising/rise_constraint@2.507400,2.507400 | -1.50 at sg13g2_dfrbp_1/D/hold_rising/rise_constraint@2.507400,2.507400 |
| 20 ps, reltol 1e-5 | 80 | 1566 | 1121 | -0.50 at sg13g2_dfrbpq_2/RESET_B/min_pulse_width/fall_constraint@2.507400,2.507400 | -0.50 at sg13g2_dfrbp_1/RESET_B/min_pulse_width/fall_constraint@2.507400,2.507400 |
| 1 ps, reltol 1e-6 | 80 | 1579 | 6816 | +0.25 at sg13g2_dfrbpq_2/D/setup_rising/fall_constraint@2.507400,0.018600 | +0.00 at sg13g2_dfrbp_1/D/hold_rising/rise_constraint@0.018600,0.018600 |
| 2 ps, reltol 1e-5 | 80 | 1578 | 3216 | +0.00 at sg13g2_dfrbp_1/D/hold_rising/rise_constraint@0.018600,0.018600 | -0.25 at sg13g2_dfrbpq_2/D/setup_rising/fall_constraint@2.507400,0.018600 |

| Point | 20 ps, reltol 1e-4 | 20 ps, reltol 1e-5 | 1 ps, reltol 1e-6 | 2 ps, reltol 1e-5 |
|---|---|---|---|---|
| sg13g2_dfrbp_1/D/hold_rising/rise_constraint@0.018600,0.018600 | -40.00 (+0.00) | -40.00 (+0.00) | -40.00 (+0.00) | -40.00 |
| sg13g2_dfrbp_1/D/hold_rising/rise_constraint@0.018600,2.507400 | -252.50 (-0.75) | -251.50 (+0.25) | -251.50 (+0.25) | -251.75 |
| sg13g2_dfrbp_1/D/hold_rising/rise_constraint@2.507400,0.018600 | 66.50 (+0.50) | 66.00 (+0.00) | 66.00 (+0.00) | 66.00 |
| sg13g2_dfrbp_1/D/hold_rising/rise_constraint@2.507400,2.507400 | -263.00 (-1.50) | -261.75 (-0.25) | -261.50 (+0.00) | -261.50 |
| sg13g2_dfrbp_1/D/hold_rising/fall_constraint@0.018600,0.018600 | -19.25 (+0.00) | -19.25 (+0.00) | -19.25 (+0.00) | -19.25 |
| sg13g2_dfrbp_1/D/hold_rising/fall_constraint@0.018600,2.507400 | -298.00 (+0.25) | -298.00 (+0.25) | -298.25 (+0.00) | -298.25 |
| sg13g2_dfrbp_1/D/hold_rising/fall_constraint@2.507400,0.018600 | 212.75 (-0.25) | 212.75 (-0.25) | 213.00 (+0.00) | 213.00 |
| sg13g2_dfrbp_1/D/hold_rising/fall_constraint@2.507400,2.507400 | -232.75 (-1.25) | -231.75 (-0.25) | -231.25 (+0.25) | -231.50 |
| sg13g2_dfrbp_1/D/setup_rising/rise_constraint@0.018600,0.018600 | 122.75 (+0.00) | 122.75 (+0.00) | 122.75 (+0.00) | 122.75 |
| sg13g2_dfrbp_1/D/setup_rising/rise_constraint@0.018600,2.507400 | 570.25 (+0.00) | 570.25 (+0.00) | 570.25 (+0.00) | 570.25 |
| sg13g2_dfrbp_1/D/setup_rising/rise_constraint@2.507400,0.018600 | -36.50 (-0.25) | -36.00 (+0.25) | -36.00 (+0.25) | -36.25 |
| sg13g2_dfrbp_1/D/setup_rising/rise_constraint@2.507400,2.507400 | 322.50 (+0.25) | 322.50 (+0.25) | 322.25 (+0.00) | 322.25 |
| sg13g2_dfrbp_1/D/setup_rising/fall_constraint@0.018600,0.018600 | 120.25 (+0.00) | 120.25 (+0.00) | 120.25 (+0.00) | 120.25 |
| sg13g2_dfrbp_1/D/setup_rising/fall_constraint@0.018600,2.507400 | 628.25 (-0.25) | 628.50 (+0.00) | 628.50 (+0.00) | 628.50 |
| sg13g2_dfrbp_1/D/setup_rising/fall_constraint@2.507400,0.018600 | -166.50 (+0.50) | -166.75 (+0.25) | -167.00 (+0.00) | -167.00 |
| sg13g2_dfrbp_1/D/setup_rising/fall_constraint@2.507400,2.507400 | 340.75 (+0.50) | 340.50 (+0.25) | 340.25 (+0.00) | 340.25 |
| sg13g2_dfrbp_1/RESET_B/recovery_rising/rise_constraint@0.018600,0.018600 | 132.25 (+0.25) | 132.00 (+0.00) | 132.00 (+0.00) | 132.00 |
| sg13g2_dfrbp_1/RESET_B/recovery_rising/rise_constraint@0.018600,2.507400 | 612.25 (+0.00) | 612.00 (-0.25) | 612.25 (+0.00) | 612.25 |
| sg13g2_dfrbp_1/RESET_B/recovery_rising/rise_constraint@2.507400,0.018600 | -27.00 (-0.50) | -26.50 (+0.00) | -26.50 (+0.00) | -26.50 |
| sg13g2_dfrbp_1/RESET_B/recovery_rising/rise_constraint@2.507400,2.507400 | 393.00 (+0.00) | 393.00 (+0.00) | 393.00 (+0.00) | 393.00 |
| sg13g2_dfrbp_1/RESET_B/removal_rising/rise_constraint@0.018600,0.018600 | -103.00 (+0.00) | -103.00 (+0.00) | -103.00 (+0.00) | -103.00 |
| sg13g2_dfrbp_1/RESET_B/removal_rising/rise_constraint@0.018600,2.507400 | -543.00 (+0.25) | -543.00 (+0.25) | -543.25 (+0.00) | -543.25 |
| sg13g2_dfrbp_1/RESET_B/removal_rising/rise_constraint@2.507400,0.018600 | 31.00 (+0.25) | 30.75 (+0.00) | 30.75 (+0.00) | 30.75 |
| sg13g2_dfrbp_1/RESET_B/removal_rising/rise_constraint@2.507400,2.507400 | -383.25 (-0.50) | -382.75 (+0.00) | -382.75 (+0.00) | -382.75 |
| sg13g2_dfrbp_1/CLK/min_pulse_width/rise_constraint@0.018600,0.018600 | 108.00 (+0.00) | 108.00 (+0.00) | 108.00 (+0.00) | 108.00 |
| sg13g2_dfrbp_1/CLK/min_pulse_width/rise_constraint@2.507400,2.507400 | 609.50 (+0.00) | 609.50 (+0.00) | 609.50 (+0.00) | 609.50 |
| sg13g2_dfrbp_1/CLK/min_pulse_width/fall_constraint@0.018600,0.018600 | 149.75 (+0.00) | 149.75 (+0.00) | 149.75 (+0.00) | 149.75 |
| sg13g2_dfrbp_1/CLK/min_pulse_width/fall_constraint@2.507400,2.507400 | 442.25 (-0.25) | 442.25 (-0.25) | 442.50 (+0.00) | 442.50 |
| sg13g2_dfrbp_1/RESET_B/min_pulse_width/fall_constraint@0.018600,0.018600 | 113.75 (-0.25) | 114.00 (+0.00) | 114.00 (+0.00) | 114.00 |
| sg13g2_dfrbp_1/RESET_B/min_pulse_width/fall_constraint@2.507400,2.507400 | 869.25 (-1.00) | 870.00 (-0.25) | 870.50 (+0.25) | 870.25 |
| sg13g2_dfrbpq_2/D/hold_rising/rise_constraint@0.018600,0.018600 | -48.00 (+0.00) | -48.00 (+0.00) | -48.00 (+0.00) | -48.00 |
| sg13g2_dfrbpq_2/D/hold_rising/rise_constraint@0.018600,2.507400 | -299.25 (-0.50) | -298.50 (+0.25) | -298.50 (+0.25) | -298.75 |
| sg13g2_dfrbpq_2/D/hold_rising/rise_constraint@2.507400,0.018600 | 63.00 (+0.25) | 62.75 (+0.00) | 62.50 (-0.25) | 62.75 |
| sg13g2_dfrbpq_2/D/hold_rising/rise_constraint@2.507400,2.507400 | -269.00 (-1.25) | -268.00 (-0.25) | -267.50 (+0.25) | -267.75 |
| sg13g2_dfrbpq_2/D/hold_rising/fall_constraint@0.018600,0.018600 | -21.50 (+0.00) | -21.50 (+0.00) | -21.50 (+0.00) | -21.50 |
| sg13g2_dfrbpq_2/D/hold_rising/fall_constraint@0.018600,2.507400 | -314.25 (+0.25) | -314.50 (+0.00) | -314.50 (+0.00) | -314.50 |
| sg13g2_dfrbpq_2/D/hold_rising/fall_constraint@2.507400,0.018600 | 216.00 (-0.25) | 216.00 (-0.25) | 216.25 (+0.00) | 216.25 |
| sg13g2_dfrbpq_2/D/hold_rising/fall_constraint@2.507400,2.507400 | -228.00 (-1.00) | -227.25 (-0.25) | -227.00 (+0.00) | -227.00 |
| sg13g2_dfrbpq_2/D/setup_rising/rise_constraint@0.018600,0.018600 | 122.00 (+0.00) | 122.00 (+0.00) | 122.00 (+0.00) | 122.00 |
| sg13g2_dfrbpq_2/D/setup_rising/rise_constraint@0.018600,2.507400 | 564.75 (+0.00) | 564.75 (+0.00) | 564.75 (+0.00) | 564.75 |
| sg13g2_dfrbpq_2/D/setup_rising/rise_constraint@2.507400,0.018600 | -37.50 (-0.50) | -37.00 (+0.00) | -37.00 (+0.00) | -37.00 |
| sg13g2_dfrbpq_2/D/setup_rising/rise_constraint@2.507400,2.507400 | 322.50 (+0.25) | 322.25 (+0.00) | 322.25 (+0.00) | 322.25 |
| sg13g2_dfrbpq_2/D/setup_rising/fall_constraint@0.018600,0.018600 | 116.50 (-0.25) | 116.75 (+0.00) | 116.75 (+0.00) | 116.75 |
| sg13g2_dfrbpq_2/D/setup_rising/fall_constraint@0.018600,2.507400 | 616.50 (+0.00) | 616.50 (+0.00) | 616.50 (+0.00) | 616.50 |
| sg13g2_dfrbpq_2/D/setup_rising/fall_constraint@2.507400,0.018600 | -169.00 (+0.50) | -169.25 (+0.25) | -169.25 (+0.25) | -169.50 |
| sg13g2_dfrbpq_2/D/setup_rising/fall_constraint@2.507400,2.507400 | 336.75 (+0.50) | 336.25 (+0.00) | 336.25 (+0.00) | 336.25 |
| sg13g2_dfrbpq_2/RESET_B/recovery_rising/rise_constraint@0.018600,0.018600 | 131.25 (+0.00) | 131.25 (+0.00) | 131.25 (+0.00) | 131.25 |
| sg13g2_dfrbpq_2/RESET_B/recovery_rising/rise_constraint@0.018600,2.507400 | 603.25 (+0.25) | 603.00 (+0.00) | 603.00 (+0.00) | 603.00 |
| sg13g2_dfrbpq_2/RESET_B/recovery_rising/rise_constraint@2.507400,0.018600 | -27.75 (-0.25) | -27.50 (+0.00) | -27.50 (+0.00) | -27.50 |
| sg13g2_dfrbpq_2/RESET_B/recovery_rising/rise_constraint@2.507400,2.507400 | 394.25 (+0.25) | 394.00 (+0.00) | 394.00 (+0.00) | 394.00 |
| sg13g2_dfrbpq_2/RESET_B/removal_rising/rise_constraint@0.018600,0.018600 | -100.75 (-0.25) | -100.50 (+0.00) | -100.50 (+0.00) | -100.50 |
| sg13g2_dfrbpq_2/RESET_B/removal_rising/rise_constraint@0.018600,2.507400 | -537.00 (+0.25) | -537.00 (+0.25) | -537.25 (+0.00) | -537.25 |
| sg13g2_dfrbpq_2/RESET_B/removal_rising/rise_constraint@2.507400,0.018600 | 33.25 (+0.25) | 33.00 (+0.00) | 33.00 (+0.00) | 33.00 |
| sg13g2_dfrbpq_2/RESET_B/removal_rising/rise_constraint@2.507400,2.507400 | -379.25 (-0.25) | -379.00 (+0.00) | -379.00 (+0.00) | -379.00 |
| sg13g2_dfrbpq_2/CLK/min_pulse_width/rise_constraint@0.018600,0.018600 | 85.00 (+0.00) | 85.00 (+0.00) | 85.00 (+0.00) | 85.00 |
| sg13g2_dfrbpq_2/CLK/min_pulse_width/rise_constraint@2.507400,2.507400 | 583.25 (+0.00) | 583.25 (+0.00) | 583.25 (+0.00) | 583.25 |
| sg13g2_dfrbpq_2/CLK/min_pulse_width/fall_constraint@0.018600,0.018600 | 146.25 (+0.00) | 146.25 (+0.00) | 146.25 (+0.00) | 146.25 |
| sg13g2_dfrbpq_2/CLK/min_pulse_width/fall_constraint@2.507400,2.507400 | 441.75 (+0.00) | 441.75 (+0.00) | 441.75 (+0.00) | 441.75 |
| sg13g2_dfrbpq_2/RESET_B/min_pulse_width/fall_constraint@0.018600,0.018600 | 110.00 (-0.25) | 110.25 (+0.00) | 110.25 (+0.00) | 110.25 |
| sg13g2_dfrbpq_2/RESET_B/min_pulse_width/fall_constraint@2.507400,2.507400 | 855.50 (-1.25) | 856.25 (-0.50) | 856.75 (+0.00) | 856.75 |
