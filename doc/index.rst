Exlatt reference manual
=======================

.. toctree::
   :maxdepth: 1

   template
   cells
   spec
   design_review
   ci_budget
