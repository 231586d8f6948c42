.. written by python3 -m exlatt.benches.keeper from the extracted netlists of commit 97857ef

xl_head_x1 serves xl_gate_paper, xl_rom16x8_b0, xl_rom16x8_b3, xl_rom16x8_b4, xl_rom16x8_b5, xl_rom16x8_b6, xl_rom16x8_b7. Its keeper is drawn at L = 1 um and W = 0.42 um.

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

=========  ========================  ========================  ========================  ========================  ========================  ========================
Row        rom16x8_b0_recovery       rom16x8_b0_recovery       rom16x8_b0_noise          rom16x8_b0_noise          rom16x8_b0_contention     rom16x8_b0_contention   
L (um)     tt_025C_1v80              ss_100C_1v60              tt_025C_1v80              ss_100C_1v60              tt_025C_1v80              ss_100C_1v60            
=========  ========================  ========================  ========================  ========================  ========================  ========================
0.7        99.06                     97.05                     10.08                     9.229                     0.5818                    0.5183                  
1          98.42                     93.36                     9.99                      9.121                     0.651                     0.5963                  
1.5        96.57                     85.66                     10.31                     9.492                     0.7008                    0.6439                  
2          93.89                     78.34                     10.83                     9.961                     0.7267                    0.6715                  
3          88.64                     71.96                     11.96                     10.82                     0.7509                    0.6911                  
4          84.78                     68.69                     13.18                     11.72                     0.7631                    0.7016                  
6          81.25                     68.26                     15.86                     14.05                     0.7748                    0.7124                  
=========  ========================  ========================  ========================  ========================  ========================  ========================

=========  ========================  ========================  ========================  ========================  ========================  ========================
Row        rom16x8_b3_recovery       rom16x8_b3_recovery       rom16x8_b3_noise          rom16x8_b3_noise          rom16x8_b3_contention     rom16x8_b3_contention   
L (um)     tt_025C_1v80              ss_100C_1v60              tt_025C_1v80              ss_100C_1v60              tt_025C_1v80              ss_100C_1v60            
=========  ========================  ========================  ========================  ========================  ========================  ========================
0.7        99.29                     97.66                     14.67                     12.62                     0.5818                    0.5183                  
1          98.8                      95.19                     14.68                     12.64                     0.651                     0.5963                  
1.5        97.53                     90.52                     15.15                     13.29                     0.7008                    0.6439                  
2          95.88                     86.33                     15.74                     13.97                     0.7267                    0.6715                  
3          92.8                      82.81                     16.95                     15.01                     0.7509                    0.6911                  
4          90.56                     81.04                     18.19                     16.01                     0.7631                    0.7016                  
6          88.42                     80.35                     20.89                     18.46                     0.7748                    0.7124                  
=========  ========================  ========================  ========================  ========================  ========================  ========================

=========  ========================  ========================  ========================  ========================  ========================  ========================
Row        rom16x8_b4_recovery       rom16x8_b4_recovery       rom16x8_b4_noise          rom16x8_b4_noise          rom16x8_b4_contention     rom16x8_b4_contention   
L (um)     tt_025C_1v80              ss_100C_1v60              tt_025C_1v80              ss_100C_1v60              tt_025C_1v80              ss_100C_1v60            
=========  ========================  ========================  ========================  ========================  ========================  ========================
0.7        99.66                     99.25                     10.57                     9.727                     0.6631                    0.6023                  
1          99.49                     98.68                     10.46                     9.609                     0.705                     0.6478                  
1.5        99.15                     97.51                     10.78                     9.971                     0.736                     0.6768                  
2          98.77                     96.32                     11.3                      10.43                     0.7523                    0.694                   
3          98.07                     95.14                     12.42                     11.28                     0.7676                    0.7064                  
4          97.52                     94.4                      13.63                     12.18                     0.7754                    0.713                   
6          96.85                     93.68                     16.31                     14.49                     0.7828                    0.7199                  
=========  ========================  ========================  ========================  ========================  ========================  ========================

=========  ========================  ========================  ========================  ========================  ========================  ========================
Row        rom16x8_b5_recovery       rom16x8_b5_recovery       rom16x8_b5_noise          rom16x8_b5_noise          rom16x8_b5_contention     rom16x8_b5_contention   
L (um)     tt_025C_1v80              ss_100C_1v60              tt_025C_1v80              ss_100C_1v60              tt_025C_1v80              ss_100C_1v60            
=========  ========================  ========================  ========================  ========================  ========================  ========================
0.7        99.68                     99.35                     9.131                     8.242                     0.6537                    0.5928                  
1          99.53                     98.88                     9.053                     8.154                     0.6987                    0.6419                  
1.5        99.22                     97.83                     9.395                     8.535                     0.7319                    0.673                   
2          98.86                     96.69                     9.912                     9.023                     0.7493                    0.6914                  
3          98.16                     95.5                      11.05                     9.902                     0.7656                    0.7046                  
4          97.58                     94.73                     12.29                     10.82                     0.7739                    0.7116                  
6          96.82                     93.98                     14.98                     13.17                     0.7819                    0.719                   
=========  ========================  ========================  ========================  ========================  ========================  ========================

=========  ========================  ========================  ========================  ========================
Row        rom16x8_b6_noise          rom16x8_b6_noise          rom16x8_b6_contention     rom16x8_b6_contention   
L (um)     tt_025C_1v80              ss_100C_1v60              tt_025C_1v80              ss_100C_1v60            
=========  ========================  ========================  ========================  ========================
0.7        9.297                     8.389                     0.7215                    0.6604                  
1          9.209                     8.301                     0.7448                    0.6851                  
1.5        9.551                     8.682                     0.7623                    0.7012                  
2          10.07                     9.16                      0.7715                    0.7109                  
3          11.21                     10.04                     0.7802                    0.7179                  
4          12.44                     10.96                     0.7847                    0.7216                  
6          15.14                     13.31                     0.789                     0.7255                  
=========  ========================  ========================  ========================  ========================

=========  ========================  ========================  ========================  ========================
Row        rom16x8_b7_noise          rom16x8_b7_noise          rom16x8_b7_contention     rom16x8_b7_contention   
L (um)     tt_025C_1v80              ss_100C_1v60              tt_025C_1v80              ss_100C_1v60            
=========  ========================  ========================  ========================  ========================
0.7        8.184                     7.246                     0.7215                    0.6604                  
1          8.125                     7.178                     0.7448                    0.6851                  
1.5        8.467                     7.578                     0.7623                    0.7012                  
2          8.994                     8.086                     0.7715                    0.7109                  
3          10.16                     8.984                     0.7802                    0.7179                  
4          11.4                      9.932                     0.7847                    0.7216                  
6          14.11                     12.3                      0.789                     0.7255                  
=========  ========================  ========================  ========================  ========================

========================  ==========================  ==========================
Gate                      weakest L, lower rows       strongest L, contention   
========================  ==========================  ==========================
xl_gate_paper             1 um                        0.7 um                    
xl_rom16x8_b0             1 um                        0.7 um                    
xl_rom16x8_b3             1.5 um                      0.7 um                    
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
0.7        98.68                     95.67                     17.11                     15.48                     0.5148                    0.4447                  
0.85       98.22                     93.72                     17.02                     15.41                     0.5695                    0.5103                  
1          97.65                     91.54                     17.02                     15.42                     0.6077                    0.5539                  
1.5        95.26                     85.51                     17.4                      15.94                     0.6731                    0.6175                  
2          92.66                     80.93                     17.97                     16.47                     0.7067                    0.6537                  
3          88.6                      77.64                     19.16                     17.41                     0.7379                    0.6792                  
4          86.08                     76.35                     20.41                     18.35                     0.7536                    0.6926                  
6          84.22                     77.14                     23.12                     20.72                     0.7686                    0.7065                  
=========  ========================  ========================  ========================  ========================  ========================  ========================

=========  ========================  ========================  ========================  ========================  ========================  ========================
Row        rom16x8_b2_recovery       rom16x8_b2_recovery       rom16x8_b2_noise          rom16x8_b2_noise          rom16x8_b2_contention     rom16x8_b2_contention   
L (um)     tt_025C_1v80              ss_100C_1v60              tt_025C_1v80              ss_100C_1v60              tt_025C_1v80              ss_100C_1v60            
=========  ========================  ========================  ========================  ========================  ========================  ========================
0.7        99.18                     97.48                     9.648                     8.75                      0.5047                    0.4332                  
0.85       98.94                     96.39                     9.58                      8.682                     0.5616                    0.5021                  
1          98.64                     95.03                     9.58                      8.691                     0.6013                    0.5476                  
1.5        97.15                     90.26                     9.951                     9.131                     0.6691                    0.6136                  
2          95.15                     86.01                     10.51                     9.668                     0.7038                    0.6511                  
3          91.51                     82.73                     11.73                     10.62                     0.736                     0.6774                  
4          89.1                      81.41                     13.03                     11.58                     0.7522                    0.6913                  
6          87.49                     82.05                     15.81                     14                        0.7677                    0.7057                  
=========  ========================  ========================  ========================  ========================  ========================  ========================

========================  ==========================  ==========================
Gate                      weakest L, lower rows       strongest L, contention   
========================  ==========================  ==========================
xl_rom16x8_b1             1 um                        0.7 um                    
xl_rom16x8_b2             1.5 um                      0.7 um                    
========================  ==========================  ==========================

Weakest keeper of xl_head_x2 that meets the recovery and noise rows of every gate that it serves: L = 1 um, set by xl_rom16x8_b1.
Strongest keeper of xl_head_x2 that meets the contention rows of every gate that it serves: L = 0.7 um, set by xl_rom16x8_b1.
The drawn keeper of xl_head_x2 lies within both bounds.
