.. written by python3 -m exlatt.views.datasheet

Cell datasheets
===============

Each page is generated from the Liberty at tt and ss, the LEF and the layout.

.. toctree::
   :maxdepth: 1

   xl_switch4
   xl_inv_1
   xl_inv_4
   xl_buf_4
   xl_clkbuf_2
   xl_and2_1
   xl_tiehi
   xl_tielo
   xl_latq_1
   xl_head_x1
   xl_head_x2
   xl_pload_1
   xl_foot_x1
   xl_lattice_paper
   xl_gate_paper
   xl_slice_paper
   xl_tap
   xl_fill
   xl_rom16x8_b0
   xl_rom16x8_b1
   xl_rom16x8_b2
   xl_rom16x8_b3
   xl_rom16x8_b4
   xl_rom16x8_b5
   xl_rom16x8_b6
   xl_rom16x8_b7
