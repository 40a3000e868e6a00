Duitune reference manual
========================

.. toctree::
   :maxdepth: 2

   design
   flow
   verification
   design_review
   failures
