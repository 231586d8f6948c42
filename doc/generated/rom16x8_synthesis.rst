.. written by python3 -m exlatt.slice.rom --table tests/cases/rom16x8.txt

Each bit of ``tests/cases/rom16x8.txt`` was synthesised with the SMT kernel of z3 5.5.0 at the
rating of its head, over every size of at most 16 switches, smallest first, with the resource limit
rlimit 20000000 for each size and the random seed 0. The resource count is z3's ``rlimit count`` of
the run. A constant bit is not synthesised.

===  =========================================================================  =====  ==========  ======  ========  =====  ========  ============  ====  ============
Bit  Function                                                                   Bound  Head        Rating  Fallback  Size   Switches  Weakest path  At    rlimit count
===  =========================================================================  =====  ==========  ======  ========  =====  ========  ============  ====  ============
0    ``c'd' + abc + a'b'c``                                                     3      xl_head_x1  3       no        3 x 3  9         3             0000  83032
1    ``abcd' + abc'd + ab'cd + ab'c'd' + a'bcd + a'bc'd' + a'b'cd' + a'b'c'd``  4      xl_head_x2  4       no        3 x 5  15        4             0001  9171508
2    ``ab + a'b'c'd'``                                                          4      xl_head_x2  4       no        4 x 2  8         4             0000  59253
3    ``bcd + bc'd' + b'cd' + b'c'd``                                            3      xl_head_x1  3       no        3 x 4  12        3             0001  167776
4    ``bc + bd + cd``                                                           2      xl_head_x1  3       no        2 x 3  6         2             0011  44045
5    ``ac' + a'c``                                                              2      xl_head_x1  3       no        2 x 2  4         2             0010  14596
6    ``b + d``                                                                  1      xl_head_x1  3       no        1 x 2  2         1             0001  3498
7    ``c'``                                                                     1      xl_head_x1  3       no        1 x 1  1         1             0000  647
===  =========================================================================  =====  ==========  ======  ========  =====  ========  ============  ====  ============

Bit 0
~~~~~

The 3 x 3 lattice was found after 21 smaller sizes, of which 21 are unsat and 0 undecided at rlimit
20000000.

=====  ========  ======  ======  ============
Size   Switches  Rating  Result  rlimit count
=====  ========  ======  ======  ============
1 x 1  1         3       unsat   469
1 x 2  2         3       unsat   3275
2 x 1  2         3       unsat   3216
1 x 3  3         3       unsat   7301
3 x 1  3         3       unsat   7748
1 x 4  4         3       unsat   11009
2 x 2  4         3       unsat   17271
4 x 1  4         3       unsat   261
1 x 5  5         3       unsat   15285
5 x 1  5         3       unsat   335
1 x 6  6         3       unsat   20121
2 x 3  6         3       unsat   33123
3 x 2  6         3       unsat   45548
6 x 1  6         3       unsat   425
1 x 7  7         3       unsat   25517
7 x 1  7         3       unsat   531
1 x 8  8         3       unsat   31490
2 x 4  8         3       unsat   84817
4 x 2  8         3       unsat   761
8 x 1  8         3       unsat   653
1 x 9  9         3       unsat   37989
3 x 3  9         3       sat     83032
=====  ========  ======  ======  ============

The lattice is below, with row 0 at the top plate.

========  ========  ========
Column 0  Column 1  Column 2
========  ========  ========
``d'``    ``c``     ``b``
``1``     ``a'``    ``a``
``c'``    ``b'``    ``c``
========  ========  ========

Bit 1
~~~~~

The 3 x 5 lattice was found after 42 smaller sizes, of which 42 are unsat and 0 undecided at rlimit
20000000.

======  ========  ======  ======  ============
Size    Switches  Rating  Result  rlimit count
======  ========  ======  ======  ============
1 x 1   1         4       unsat   461
1 x 2   2         4       unsat   3275
2 x 1   2         4       unsat   3331
1 x 3   3         4       unsat   7298
3 x 1   3         4       unsat   7712
1 x 4   4         4       unsat   13134
2 x 2   4         4       unsat   18943
4 x 1   4         4       unsat   13977
1 x 5   5         4       unsat   17954
5 x 1   5         4       unsat   595
1 x 6   6         4       unsat   23334
2 x 3   6         4       unsat   45086
3 x 2   6         4       unsat   69189
6 x 1   6         4       unsat   759
1 x 7   7         4       unsat   29274
7 x 1   7         4       unsat   951
1 x 8   8         4       unsat   35774
2 x 4   8         4       unsat   89637
4 x 2   8         4       unsat   71276
8 x 1   8         4       unsat   1171
1 x 9   9         4       unsat   42834
3 x 3   9         4       unsat   671307
9 x 1   9         4       unsat   1419
1 x 10  10        4       unsat   50454
2 x 5   10        4       unsat   193264
5 x 2   10        4       unsat   1861
10 x 1  10        4       unsat   1695
1 x 11  11        4       unsat   58634
11 x 1  11        4       unsat   1999
1 x 12  12        4       unsat   67374
2 x 6   12        4       unsat   363811
3 x 4   12        4       unsat   9566974
4 x 3   12        4       unsat   922650
6 x 2   12        4       unsat   2495
12 x 1  12        4       unsat   2331
1 x 13  13        4       unsat   76674
13 x 1  13        4       unsat   2691
1 x 14  14        4       unsat   86534
2 x 7   14        4       unsat   991885
7 x 2   14        4       unsat   3241
14 x 1  14        4       unsat   3079
1 x 15  15        4       unsat   96954
3 x 5   15        4       sat     9171508
======  ========  ======  ======  ============

The lattice is below, with row 0 at the top plate.

========  ========  ========  ========  ========
Column 0  Column 1  Column 2  Column 3  Column 4
========  ========  ========  ========  ========
``a'``    ``d``     ``a``     ``d'``    ``a'``
``b'``    ``c``     ``b``     ``c'``    ``b'``
``a``     ``d'``    ``a'``    ``d``     ``a``
========  ========  ========  ========  ========

Bit 2
~~~~~

The 4 x 2 lattice was found after 18 smaller sizes, of which 18 are unsat and 0 undecided at rlimit
20000000.

=====  ========  ======  ======  ============
Size   Switches  Rating  Result  rlimit count
=====  ========  ======  ======  ============
1 x 1  1         4       unsat   546
1 x 2  2         4       unsat   3350
2 x 1  2         4       unsat   3536
1 x 3  3         4       unsat   7013
3 x 1  3         4       unsat   8824
1 x 4  4         4       unsat   12468
2 x 2  4         4       unsat   29056
4 x 1  4         4       unsat   15803
1 x 5  5         4       unsat   17725
5 x 1  5         4       unsat   436
1 x 6  6         4       unsat   23718
2 x 3  6         4       unsat   67506
3 x 2  6         4       unsat   86058
6 x 1  6         4       unsat   556
1 x 7  7         4       unsat   30498
7 x 1  7         4       unsat   698
1 x 8  8         4       unsat   38048
2 x 4  8         4       unsat   87337
4 x 2  8         4       sat     59253
=====  ========  ======  ======  ============

The lattice is below, with row 0 at the top plate.

========  ========
Column 0  Column 1
========  ========
``a``     ``b'``
``a``     ``a'``
``b``     ``d'``
``1``     ``c'``
========  ========

Bit 3
~~~~~

The 3 x 4 lattice was found after 31 smaller sizes, of which 31 are unsat and 0 undecided at rlimit
20000000.

======  ========  ======  ======  ============
Size    Switches  Rating  Result  rlimit count
======  ========  ======  ======  ============
1 x 1   1         3       unsat   461
1 x 2   2         3       unsat   3275
2 x 1   2         3       unsat   3408
1 x 3   3         3       unsat   7301
3 x 1   3         3       unsat   7622
1 x 4   4         3       unsat   11009
2 x 2   4         3       unsat   16279
4 x 1   4         3       unsat   391
1 x 5   5         3       unsat   15285
5 x 1   5         3       unsat   527
1 x 6   6         3       unsat   20121
2 x 3   6         3       unsat   47901
3 x 2   6         3       unsat   36055
6 x 1   6         3       unsat   691
1 x 7   7         3       unsat   25517
7 x 1   7         3       unsat   883
1 x 8   8         3       unsat   31473
2 x 4   8         3       unsat   84340
4 x 2   8         3       unsat   1203
8 x 1   8         3       unsat   1103
1 x 9   9         3       unsat   37989
3 x 3   9         3       unsat   381024
9 x 1   9         3       unsat   1351
1 x 10  10        3       unsat   45065
2 x 5   10        3       unsat   246996
5 x 2   10        3       unsat   1725
10 x 1  10        3       unsat   1627
1 x 11  11        3       unsat   52701
11 x 1  11        3       unsat   1931
1 x 12  12        3       unsat   60897
2 x 6   12        3       unsat   236750
3 x 4   12        3       sat     167776
======  ========  ======  ======  ============

The lattice is below, with row 0 at the top plate.

========  ========  ========  ========
Column 0  Column 1  Column 2  Column 3
========  ========  ========  ========
``d'``    ``b'``    ``b'``    ``d``
``b``     ``c'``    ``c``     ``b``
``c'``    ``d``     ``d'``    ``c``
========  ========  ========  ========

Bit 4
~~~~~

The 2 x 3 lattice was found after 11 smaller sizes, of which 11 are unsat and 0 undecided at rlimit
20000000.

=====  ========  ======  ======  ============
Size   Switches  Rating  Result  rlimit count
=====  ========  ======  ======  ============
1 x 1  1         3       unsat   479
1 x 2  2         3       unsat   3275
2 x 1  2         3       unsat   3596
1 x 3  3         3       unsat   7301
3 x 1  3         3       unsat   7950
1 x 4  4         3       unsat   11026
2 x 2  4         3       unsat   26046
4 x 1  4         3       unsat   609
1 x 5  5         3       unsat   15285
5 x 1  5         3       unsat   863
1 x 6  6         3       unsat   20121
2 x 3  6         3       sat     44045
=====  ========  ======  ======  ============

The lattice is below, with row 0 at the top plate.

========  ========  ========
Column 0  Column 1  Column 2
========  ========  ========
``c``     ``c``     ``d``
``d``     ``b``     ``b``
========  ========  ========

Bit 5
~~~~~

The 2 x 2 lattice was found after 6 smaller sizes, of which 6 are unsat and 0 undecided at rlimit
20000000.

=====  ========  ======  ======  ============
Size   Switches  Rating  Result  rlimit count
=====  ========  ======  ======  ============
1 x 1  1         3       unsat   467
1 x 2  2         3       unsat   3275
2 x 1  2         3       unsat   3291
1 x 3  3         3       unsat   7298
3 x 1  3         3       unsat   7726
1 x 4  4         3       unsat   11023
2 x 2  4         3       sat     14596
=====  ========  ======  ======  ============

The lattice is below, with row 0 at the top plate.

========  ========
Column 0  Column 1
========  ========
``c'``    ``a'``
``a``     ``c``
========  ========

Bit 6
~~~~~

The 1 x 2 lattice was found after 1 smaller size, of which 1 are unsat and 0 undecided at rlimit
20000000.

=====  ========  ======  ======  ============
Size   Switches  Rating  Result  rlimit count
=====  ========  ======  ======  ============
1 x 1  1         3       unsat   357
1 x 2  2         3       sat     3498
=====  ========  ======  ======  ============

The lattice is below, with row 0 at the top plate.

========  ========
Column 0  Column 1
========  ========
``b``     ``d``
========  ========

Bit 7
~~~~~

The 1 x 1 lattice is the first size searched.

The lattice is below, with row 0 at the top plate.

========
Column 0
========
``c'``
========
