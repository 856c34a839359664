# library swing given twice
swing 0.35
swing 0.30
