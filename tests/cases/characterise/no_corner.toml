kind = "cells"

[spice]
options = "reltol=1e-4"
