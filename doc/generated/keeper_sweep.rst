.. written by python3 -m exlatt.benches.keeper from the extracted netlist of commit 0167446

=========  ========================  ========================  ========================  ========================  ========================  ========================
Row        gate_paper_recovery       gate_paper_recovery       gate_paper_noise          gate_paper_noise          gate_paper_contention     gate_paper_contention   
L (um)     tt_025C_1v80              ss_100C_1v60              tt_025C_1v80              ss_100C_1v60              tt_025C_1v80              ss_100C_1v60            
=========  ========================  ========================  ========================  ========================  ========================  ========================
0.7        99.24                     97.46                     9.668                     8.467                     0.6472                    0.5977                  
1          98.68                     94.34                     9.541                     8.369                     0.7164                    0.6756                  
1.5        96.94                     87.92                     9.854                     8.76                      0.7662                    0.7232                  
2          94.36                     82.03                     10.36                     9.248                     0.7921                    0.7509                  
3          89.43                     77.31                     11.49                     10.15                     0.8163                    0.7705                  
4          86.01                     75.2                      12.72                     11.07                     0.8285                    0.7809                  
6          83.37                     75.41                     15.42                     13.44                     0.8402                    0.7918                  
=========  ========================  ========================  ========================  ========================  ========================  ========================

Weakest keeper that meets gate_paper_recovery and gate_paper_noise: L = 1 um.
Strongest keeper that meets gate_paper_contention: L = 0.7 um.
