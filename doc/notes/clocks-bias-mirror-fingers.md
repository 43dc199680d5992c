# Output sink ratio with a two-finger device

The 10 uA sink first read 2.10 times the 5 uA sink when it was drawn as one nf = 2 device of twice the reference's width, and 2.14 times as a single wide finger. The kit model's width and finger terms do not cancel between a one-finger reference and a two-finger copy. The ibo sink is now two separate copies of the reference device and its cascode, which gives a ratio of 2.000 at every corner.
