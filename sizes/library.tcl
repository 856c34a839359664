# Library-wide sizes: one swing for every pin of every cell
swing 0.35
