.. written by python3 -m exlatt.benches.keeper from the extracted netlists of commit 0fb5161

xl_head_x1 serves xl_gate_paper. Its keeper is drawn at L = 1 um and W = 0.42 um.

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

========================  ==========================  ==========================
Gate                      weakest L, lower rows       strongest L, contention   
========================  ==========================  ==========================
xl_gate_paper             1 um                        0.7 um                    
========================  ==========================  ==========================

Weakest keeper of xl_head_x1 that meets the recovery and noise rows of every gate that it serves: L = 1 um, set by xl_gate_paper.
Strongest keeper of xl_head_x1 that meets the contention rows of every gate that it serves: L = 0.7 um, set by xl_gate_paper.
The drawn keeper of xl_head_x1 lies within both bounds.
