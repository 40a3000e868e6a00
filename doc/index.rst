Duitune reference manual
========================

.. toctree::
   :maxdepth: 2

   design
   flow
   model
   verification
   design_review
   failures
