.. written by python3 -m exlatt.benches.keeper from the extracted netlists of commit 49405dc

xl_head_x1 serves xl_gate_paper, xl_rom16x8_b0, xl_rom16x8_b3, xl_rom16x8_b4, xl_rom16x8_b5, xl_rom16x8_b6, xl_rom16x8_b7. Its keeper is drawn at L = 1 um and W = 0.42 um.

=========  ========================  ========================  ========================  ========================  ========================  ========================
Row        gate_paper_recovery       gate_paper_recovery       gate_paper_noise          gate_paper_noise          gate_paper_contention     gate_paper_contention   
L (um)     tt_025C_1v80              ss_100C_1v60              tt_025C_1v80              ss_100C_1v60              tt_025C_1v80              ss_100C_1v60            
=========  ========================  ========================  ========================  ========================  ========================  ========================
0.7        99.06                     96.86                     10.55                     9.648                     0.5818                    0.5183                  
1          98.33                     93.14                     10.32                     9.434                     0.651                     0.5963                  
1.5        96.03                     86.08                     10.52                     9.697                     0.7008                    0.6439                  
2          92.74                     80.01                     10.94                     10.08                     0.7267                    0.6715                  
3          86.83                     74.92                     11.96                     10.85                     0.7509                    0.6911                  
4          83.13                     72.6                      13.13                     11.7                      0.7631                    0.7016                  
6          81.04                     73.12                     15.76                     13.98                     0.7748                    0.7124                  
=========  ========================  ========================  ========================  ========================  ========================  ========================

=========  ========================  ========================  ========================  ========================  ========================  ========================
Row        rom16x8_b0_recovery       rom16x8_b0_recovery       rom16x8_b0_noise          rom16x8_b0_noise          rom16x8_b0_contention     rom16x8_b0_contention   
L (um)     tt_025C_1v80              ss_100C_1v60              tt_025C_1v80              ss_100C_1v60              tt_025C_1v80              ss_100C_1v60            
=========  ========================  ========================  ========================  ========================  ========================  ========================
0.7        99.11                     97.71                     10.08                     9.229                     0.5818                    0.5183                  
1          98.61                     95.71                     9.98                      9.111                     0.651                     0.5963                  
1.5        97.49                     91.72                     10.3                      9.482                     0.7008                    0.6439                  
2          96.02                     87.98                     10.81                     9.932                     0.7267                    0.6715                  
3          93.18                     84.79                     11.93                     10.78                     0.7509                    0.6911                  
4          91.12                     83.19                     13.14                     11.68                     0.7631                    0.7016                  
6          89.3                      82.75                     15.82                     14                        0.7748                    0.7124                  
=========  ========================  ========================  ========================  ========================  ========================  ========================

=========  ========================  ========================  ========================  ========================  ========================  ========================
Row        rom16x8_b3_recovery       rom16x8_b3_recovery       rom16x8_b3_noise          rom16x8_b3_noise          rom16x8_b3_contention     rom16x8_b3_contention   
L (um)     tt_025C_1v80              ss_100C_1v60              tt_025C_1v80              ss_100C_1v60              tt_025C_1v80              ss_100C_1v60            
=========  ========================  ========================  ========================  ========================  ========================  ========================
0.7        99.35                     98.08                     14.66                     12.61                     0.5818                    0.5183                  
1          98.95                     96.44                     14.67                     12.62                     0.651                     0.5963                  
1.5        98.02                     93.43                     15.13                     13.26                     0.7008                    0.6439                  
2          96.92                     90.78                     15.72                     13.94                     0.7267                    0.6715                  
3          94.94                     88.55                     16.91                     14.96                     0.7509                    0.6911                  
4          93.55                     87.44                     18.14                     15.95                     0.7631                    0.7016                  
6          92.3                      87                        20.83                     18.4                      0.7748                    0.7124                  
=========  ========================  ========================  ========================  ========================  ========================  ========================

=========  ========================  ========================  ========================  ========================  ========================  ========================
Row        rom16x8_b4_recovery       rom16x8_b4_recovery       rom16x8_b4_noise          rom16x8_b4_noise          rom16x8_b4_contention     rom16x8_b4_contention   
L (um)     tt_025C_1v80              ss_100C_1v60              tt_025C_1v80              ss_100C_1v60              tt_025C_1v80              ss_100C_1v60            
=========  ========================  ========================  ========================  ========================  ========================  ========================
0.7        99.67                     99.24                     10.56                     9.717                     0.6631                    0.6023                  
1          99.5                      98.66                     10.46                     9.6                       0.705                     0.6478                  
1.5        99.15                     97.42                     10.77                     9.951                     0.736                     0.6768                  
2          98.76                     96.17                     11.28                     10.4                      0.7523                    0.694                   
3          98.02                     94.93                     12.39                     11.23                     0.7676                    0.7064                  
4          97.43                     94.16                     13.59                     12.12                     0.7754                    0.713                   
6          96.72                     93.42                     16.25                     14.43                     0.7828                    0.7199                  
=========  ========================  ========================  ========================  ========================  ========================  ========================

=========  ========================  ========================  ========================  ========================  ========================  ========================
Row        rom16x8_b5_recovery       rom16x8_b5_recovery       rom16x8_b5_noise          rom16x8_b5_noise          rom16x8_b5_contention     rom16x8_b5_contention   
L (um)     tt_025C_1v80              ss_100C_1v60              tt_025C_1v80              ss_100C_1v60              tt_025C_1v80              ss_100C_1v60            
=========  ========================  ========================  ========================  ========================  ========================  ========================
0.7        99.78                     99.42                     9.131                     8.242                     0.6537                    0.5928                  
1          99.67                     99.02                     9.053                     8.145                     0.6987                    0.6419                  
1.5        99.44                     98.17                     9.385                     8.525                     0.7319                    0.673                   
2          99.17                     97.29                     9.893                     8.994                     0.7493                    0.6914                  
3          98.69                     96.44                     11.03                     9.863                     0.7656                    0.7046                  
4          98.33                     95.93                     12.25                     10.78                     0.7739                    0.7116                  
6          97.93                     95.52                     14.94                     13.12                     0.7819                    0.719                   
=========  ========================  ========================  ========================  ========================  ========================  ========================

=========  ========================  ========================  ========================  ========================
Row        rom16x8_b6_noise          rom16x8_b6_noise          rom16x8_b6_contention     rom16x8_b6_contention   
L (um)     tt_025C_1v80              ss_100C_1v60              tt_025C_1v80              ss_100C_1v60            
=========  ========================  ========================  ========================  ========================
0.7        9.297                     8.389                     0.7215                    0.6604                  
1          9.209                     8.281                     0.7448                    0.6851                  
1.5        9.541                     8.652                     0.7623                    0.7012                  
2          10.05                     9.121                     0.7715                    0.7109                  
3          11.17                     9.98                      0.7802                    0.7179                  
4          12.38                     10.89                     0.7847                    0.7216                  
6          15.06                     13.23                     0.789                     0.7255                  
=========  ========================  ========================  ========================  ========================

=========  ========================  ========================  ========================  ========================
Row        rom16x8_b7_noise          rom16x8_b7_noise          rom16x8_b7_contention     rom16x8_b7_contention   
L (um)     tt_025C_1v80              ss_100C_1v60              tt_025C_1v80              ss_100C_1v60            
=========  ========================  ========================  ========================  ========================
0.7        8.184                     7.246                     0.7215                    0.6604                  
1          8.125                     7.178                     0.7448                    0.6851                  
1.5        8.467                     7.568                     0.7623                    0.7012                  
2          8.984                     8.057                     0.7715                    0.7109                  
3          10.14                     8.955                     0.7802                    0.7179                  
4          11.37                     9.893                     0.7847                    0.7216                  
6          14.06                     12.26                     0.789                     0.7255                  
=========  ========================  ========================  ========================  ========================

========================  ==========================  ==========================
Gate                      weakest L, lower rows       strongest L, contention   
========================  ==========================  ==========================
xl_gate_paper             1 um                        0.7 um                    
xl_rom16x8_b0             1.5 um                      0.7 um                    
xl_rom16x8_b3             2 um                        0.7 um                    
xl_rom16x8_b4             6 um                        0.7 um                    
xl_rom16x8_b5             6 um                        0.7 um                    
xl_rom16x8_b6             6 um                        0.7 um                    
xl_rom16x8_b7             6 um                        0.7 um                    
========================  ==========================  ==========================

Weakest keeper of xl_head_x1 that meets the recovery and noise rows of every gate that it serves: L = 1 um, set by xl_gate_paper.
Strongest keeper of xl_head_x1 that meets the contention rows of every gate that it serves: L = 0.7 um, set by xl_gate_paper.
The drawn keeper of xl_head_x1 lies within both bounds.

xl_head_x2 serves xl_rom16x8_b1, xl_rom16x8_b2. Its keeper is drawn at L = 0.85 um and W = 0.42 um.

=========  ========================  ========================  ========================  ========================  ========================  ========================
Row        rom16x8_b1_recovery       rom16x8_b1_recovery       rom16x8_b1_noise          rom16x8_b1_noise          rom16x8_b1_contention     rom16x8_b1_contention   
L (um)     tt_025C_1v80              ss_100C_1v60              tt_025C_1v80              ss_100C_1v60              tt_025C_1v80              ss_100C_1v60            
=========  ========================  ========================  ========================  ========================  ========================  ========================
0.7        98.82                     96.84                     17.11                     15.47                     0.5148                    0.4447                  
0.85       98.46                     95.61                     17.02                     15.39                     0.5695                    0.5103                  
1          98.04                     94.33                     17.01                     15.39                     0.6077                    0.5539                  
1.5        96.44                     90.78                     17.38                     15.9                      0.6731                    0.6175                  
2          94.82                     88.17                     17.94                     16.43                     0.7067                    0.6537                  
3          92.39                     86.42                     19.12                     17.35                     0.7379                    0.6792                  
4          90.94                     85.86                     20.35                     18.28                     0.7536                    0.6926                  
6          90.04                     86.67                     23.04                     20.65                     0.7686                    0.7065                  
=========  ========================  ========================  ========================  ========================  ========================  ========================

=========  ========================  ========================  ========================  ========================  ========================  ========================
Row        rom16x8_b2_recovery       rom16x8_b2_recovery       rom16x8_b2_noise          rom16x8_b2_noise          rom16x8_b2_contention     rom16x8_b2_contention   
L (um)     tt_025C_1v80              ss_100C_1v60              tt_025C_1v80              ss_100C_1v60              tt_025C_1v80              ss_100C_1v60            
=========  ========================  ========================  ========================  ========================  ========================  ========================
0.7        99.21                     97.64                     9.648                     8.75                      0.5047                    0.4332                  
0.85       98.99                     96.69                     9.58                      8.682                     0.5616                    0.5021                  
1          98.72                     95.53                     9.58                      8.682                     0.6013                    0.5476                  
1.5        97.46                     91.47                     9.941                     9.121                     0.6691                    0.6136                  
2          95.84                     87.91                     10.5                      9.658                     0.7038                    0.6511                  
3          92.96                     85.19                     11.72                     10.6                      0.736                     0.6774                  
4          91.07                     84.12                     13.01                     11.56                     0.7522                    0.6913                  
6          89.83                     84.75                     15.78                     13.97                     0.7677                    0.7057                  
=========  ========================  ========================  ========================  ========================  ========================  ========================

========================  ==========================  ==========================
Gate                      weakest L, lower rows       strongest L, contention   
========================  ==========================  ==========================
xl_rom16x8_b1             1.5 um                      0.7 um                    
xl_rom16x8_b2             1.5 um                      0.7 um                    
========================  ==========================  ==========================

Weakest keeper of xl_head_x2 that meets the recovery and noise rows of every gate that it serves: L = 1.5 um, set by xl_rom16x8_b1.
Strongest keeper of xl_head_x2 that meets the contention rows of every gate that it serves: L = 0.7 um, set by xl_rom16x8_b1.
The drawn keeper of xl_head_x2 lies within both bounds.
