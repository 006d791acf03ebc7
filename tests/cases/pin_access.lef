VERSION 5.7 ;
# copies of one small macro: in 'open' pin A is reachable by an mcon via from met1; in
# 'covered' a met1 strap of another net lies over all of A's li1 (what TritonRoute rejects); in
# 'walled' met1 is free but the cell's met2 covers the end of every met1 escape, so no via
# stack can leave the pin; in 'own_met2_in_obs' A's met1 pad and its own met2 (written as OBS,
# as the LEF writer once did) leave no via stack clear of that met2; 'met2_pin' is the same
# cell with that met2 in the PIN, reachable by a via from met3 on it
MACRO open
  SIZE 1.380 BY 2.720 ;
  PIN A
    PORT
      LAYER li1 ;
        RECT 0.400 1.000 0.570 1.500 ;
    END
  END A
  OBS
    LAYER met1 ;
      RECT 0.900 0.800 1.200 1.800 ;
  END
END open
MACRO covered
  SIZE 1.380 BY 2.720 ;
  PIN A
    PORT
      LAYER li1 ;
        RECT 0.400 1.000 0.570 1.500 ;
    END
  END A
  OBS
    LAYER met1 ;
      RECT 0.200 0.900 0.800 1.600 ;
  END
END covered
MACRO walled
  SIZE 1.380 BY 2.720 ;
  PIN A
    PORT
      LAYER li1 ;
        RECT 0.400 1.000 0.570 1.500 ;
    END
  END A
  OBS
    LAYER met2 ;
      RECT 0.000 0.200 1.380 2.520 ;
  END
END walled
MACRO own_met2_in_obs
  SIZE 1.380 BY 2.720 ;
  PIN A
    PORT
      LAYER li1 ;
        RECT 0.400 1.000 0.570 1.500 ;
      LAYER met1 ;
        RECT 0.325 1.120 0.645 1.380 ;
    END
  END A
  OBS
    LAYER met2 ;
      RECT 0.000 0.200 1.380 2.520 ;
  END
END own_met2_in_obs
MACRO met2_pin
  SIZE 1.380 BY 2.720 ;
  PIN A
    PORT
      LAYER li1 ;
        RECT 0.400 1.000 0.570 1.500 ;
      LAYER met1 ;
        RECT 0.325 1.120 0.645 1.380 ;
      LAYER met2 ;
        RECT 0.000 0.200 1.380 2.520 ;
    END
  END A
END met2_pin
END LIBRARY
