.. written by python3 -m exlatt.study.hd_mapping tests/cases/paper_function.txt --out build/hd_mapping

The function f = abc + a'b'c + ac'd' + a'c'd' of ``tests/cases/paper_function.txt`` was synthesised
by Yosys 0.69+post (``synth``, then ``abc -liberty``) onto sky130_fd_sc_hd with the typical Liberty
``sky130_fd_sc_hd__tt_025C_1v80.lib``. The kit's probe, lpflow, diode, fill, tap and decap cells
were excluded. Areas are the Liberty cell areas, and the total is the chip area that
``stat -liberty`` reports.

========================  =====  ================  ===========
Cell                      Count  Area each (um^2)  Area (um^2)
========================  =====  ================  ===========
sky130_fd_sc_hd__mux2i_1  1      10.0096           10.0096
sky130_fd_sc_hd__xor2_1   1      8.7584            8.7584
total                     2                        18.7680
========================  =====  ================  ===========

The mapped netlist was checked by evaluating it at all 16 addresses with the functions that the
Liberty gives its cells. It matched the truth table of the function file at every address.
