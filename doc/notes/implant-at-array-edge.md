# n implant sliver at the bottom edge

The n implant is drawn once over the whole array, with an opening over every cell's tap implant. In the first run it started at the bottom edge of the dummy row, 0.335 um below the tap implants of that row, and the KLayout deck reported nsdm.2 (width under 0.38 um) under all 20 taps of the row.

We start the implant 0.1 um below the array, so the strip under the bottom taps is 0.435 um wide. At the sides the implant stops at the outer edge of the edge columns' tap implants for the same reason, so no narrow strip is left beside them.
