Duitune reference manual
========================

.. toctree::
   :maxdepth: 2

   design
   flow
   verification
   logic_bench
   design_review
   failures
