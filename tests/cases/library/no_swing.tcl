# library with no swing
