# library swing that is no number
swing 0.35V
