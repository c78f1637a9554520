gorharmonic-sizer
=================

gorharmonic-sizer sizes class-F PA driver stages on IHP SG13G2 and is proved on
one 2.44 GHz driver. This guide describes the class-F theory that the tool
reproduces, how you size the output network with it, the blocks that are built,
the steps that build them and the design review of the plan.

.. toctree::
   :maxdepth: 1

   theory
   sizing
   spiral
   classf_core
   classf_driver
   build
   design_review
