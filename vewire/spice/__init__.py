"""SPICE decks from `.sp` templates, the ngspice runner with its deck-hash cache, measurements."""
