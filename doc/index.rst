Duitune reference manual
========================

.. toctree::
   :maxdepth: 2

   design
   verification
   logic_bench
   design_review
   failures
