Design review cases (second review of the plan)
===============================================

Cases found by reading the plan and the specification (nothing simulated by the reviewer). Each entry says, in
the project's own words, what the case is, how the design answers it and which run shows it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 40 20

   * - case
     - what can go wrong
     - how the design answers
     - status
