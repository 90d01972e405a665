# DQS delay line: unsettled rising edges on the extracted line at ss

The blocks bench at ss on the line drawn at ed2428b (its own extraction, signoff sim) stopped at the settled-edge table with "code 4: not settled, rising edges a period apart differ by 1.50 ps". The table decks ran to their end, so their printed edges can be read without the check.

Every code whose fine part changes all three bits from the code before it fails the 1 ps check on its rising edge. At codes 8k (fine 7 to 0) the timed rise comes 1.7 to 2.7 ps earlier than the rise a period before it, and at codes 8k+4 (fine 3 to 4) 1.3 to 1.6 ps later. The falling edges of the same codes agree within 0.3 ps, and no other code moves by more than 1 ps. On the schematic of the same commit the largest difference over all 128 codes is 0.30 ps (code 56). So on the drawn wiring the rising edge still carries part of the old fine code two periods after the code reaches the units. The cause on the drawn wiring, for example the unit lines' extracted load and their coupling to the fine nodes, was not traced.

Read from the decks' own figures with the check left out (computed, not a bench figure), the extracted line at ss gives a largest step of 20.1 ps, a smallest of 11.3 ps, every step positive, a range of 1936.8 ps, rise less fall within 21.4 ps, a fine window margin of 4.6 ps and code 0 at 982.1 ps rising. The schematic gives 16.9, 11.8, 1979.6, 17.8, 8.9 and 879.9 ps.

The check stays as it is, so the bench fails until the line's fine code settles within 1 ps by the timed edge on the drawn wiring.
