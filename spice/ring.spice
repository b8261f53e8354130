* ============================================================================
* ring                four vco_cell stages with a crossed return
* ============================================================================

.subckt ring vbp vbn band0 band1 band2 outp outn vdd vss

* ----------------------------------------------------------------------------
* Stages
* ----------------------------------------------------------------------------
* Each stage follows its input, so the crossed return (outp to inn of the
* first stage) gives the one inversion, and the ring runs at 1 / (8 t_stage).

X1  outn  outp  p2    n2    vbp vbn band0 band1 band2 vdd vss vco_cell
X2  p2    n2    p3    n3    vbp vbn band0 band1 band2 vdd vss vco_cell
X3  p3    n3    p4    n4    vbp vbn band0 band1 band2 vdd vss vco_cell
X4  p4    n4    outp  outn  vbp vbn band0 band1 band2 vdd vss vco_cell

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
* The outputs carry theirs here too, so that the trim decks and the loop
* build the same ring.

CW1 p2   vss {cwire}
CW2 n2   vss {cwire}
CW3 p3   vss {cwire}
CW4 n3   vss {cwire}
CW5 p4   vss {cwire}
CW6 n4   vss {cwire}
CW7 outp vss {cwire}
CW8 outn vss {cwire}

.ends ring
