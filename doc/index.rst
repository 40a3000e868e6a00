Duitune reference manual
========================

.. toctree::
   :maxdepth: 2

   datasheet
   design
   flow
   model
   verification
   design_review
   failures
