* ==============================================================================
* dcore_routes.spice   wiring of the drawn core between its cells
* ==============================================================================

* The benches simulate the summer and slicer from their own extracted layouts,
* which hold the wiring inside each cell. These are the rest: each net's
* capacitance in the extracted core less that of its extracted cells, lumped
* to ground (signoff extract of dcore, summer and slicer).

.subckt dcore_routes inp inn sum_ep sum_en sum_op sum_on d_e d_eb d_o d_ob vss

* inputs, across the core above the summers
Cw1  inp    vss 7.7f
Cw2  inn    vss 8.9f

* summer outputs down to the slicers
Cw3  sum_ep vss 1.5f
Cw4  sum_en vss 2.4f
Cw5  sum_op vss 1.5f
Cw6  sum_on vss 2.4f

* first-tap routes across the gap
Cw7  d_e    vss 10.0f
Cw8  d_eb   vss 9.1f
Cw9  d_o    vss 9.9f
Cw10 d_ob   vss 9.2f

.ends dcore_routes
