.. written by python3 -m exlatt.benches.keeper from the extracted netlist of commit 3b330a7

=========  ========================  ========================  ========================  ========================  ========================  ========================
Row        gate_paper_recovery       gate_paper_recovery       gate_paper_noise          gate_paper_noise          gate_paper_contention     gate_paper_contention   
L (um)     tt_025C_1v80              ss_100C_1v60              tt_025C_1v80              ss_100C_1v60              tt_025C_1v80              ss_100C_1v60            
=========  ========================  ========================  ========================  ========================  ========================  ========================
0.7        99.22                     97.36                     10.55                     9.648                     0.5818                    0.5183                  
1          98.63                     94.03                     10.32                     9.443                     0.651                     0.5963                  
1.5        96.74                     87.26                     10.53                     9.717                     0.7008                    0.6439                  
2          93.92                     81.09                     10.95                     10.11                     0.7267                    0.6715                  
3          88.57                     76.15                     11.99                     10.89                     0.7509                    0.6911                  
4          84.91                     73.97                     13.16                     11.74                     0.7631                    0.7016                  
6          82.21                     74.44                     15.81                     14.03                     0.7748                    0.7124                  
=========  ========================  ========================  ========================  ========================  ========================  ========================

Weakest keeper that meets gate_paper_recovery and gate_paper_noise: L = 1 um.
Strongest keeper that meets gate_paper_contention: L = 0.7 um.
