"""SPICE decks from `.sp` templates, the ngspice runner with its deck-hash cache, measurements."""

MAX_SECTIONS = 10_000   # RC sections in one ladder (deck or SPEF net): a deck of 2 × 10 000 elements;
                        # 400 sections already agree with the line model to 0.1 % (docs/line.md)
