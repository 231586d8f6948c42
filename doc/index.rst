Exlatt reference manual
=======================

.. toctree::
   :maxdepth: 1

   template
   cells
   cells/index
   switch4
   lattice_synthesis
   gate_paper
   slice_paper
   rom
   spec
   characterisation
   routed_block
   design_review
   ci_budget
