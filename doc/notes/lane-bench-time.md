# Lane bench time

In the first whole sign-off run on eight cores the lane bench did not finish within its 60 minute limit at tt and ff. Each lane run first repeats the blocks script, whose delay-line table is sixteen decks of the 741-transistor line and its tree, and six such tables ran side by side, so the lane transient itself started after about 35 minutes and needs about 28 more. The limit of the lane bench is now 110 minutes and that of the blocks bench 60. A whole sign-off run then takes about 75 minutes, over the 30 minutes aimed at, and the delay line's simulation cost is the item to cut.
