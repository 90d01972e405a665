# Comparisons in the search decks

The first threshold table came back with every code at the edge of its bracket. In the `.control` block, a line such as `let one = decision > supply / 2` is not a comparison: ngspice takes `>` as output redirection, writes to a file named `supply` and keeps `decision / 2`. Every test then read as a one. The decks now use the control language's own operators (`gt`, `lt`, `ge`, `ne`, `eq`), and a unit test fails on any `<` or `>` in a control line that the slicer decks or the mismatch bench carry.
