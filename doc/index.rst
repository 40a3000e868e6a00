Duitune reference manual
========================

.. toctree::
   :maxdepth: 2

   design
   verification
   curves
   design_review
   failures
