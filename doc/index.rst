Duitune reference manual
========================

.. toctree::
   :maxdepth: 2

   datasheet
   curves
   design
   flow
   model
   verification
   logic_bench
   design_review
   failures
