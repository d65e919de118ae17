# Write pulse too long at ss_cold

The first write-pulse timer (ten stages, NMOS l=4, PMOS l=2) gave a 25 ns wwl_en pulse at ss_cold, above the 20 ns that the slow corner allows and longer than the 25 ns low phase, against 14.4 ns at ff_hot (timer scratch deck, ss_cold and ff_hot). The spread between the corners was fine (1.73), the absolute length was not.

We shortened the long devices to NMOS l=3.2 and PMOS l=1.6. The same deck then gave 18.2 ns at ss_cold, 12.3 ns at tt and 9.7 ns at ff_hot, inside the 8 to 20 ns window at both ends.
