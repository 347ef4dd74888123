VERSION 5.7 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO cdac8_array
  CLASS BLOCK ;
  ORIGIN 0 0 ;
  FOREIGN cdac8_array 0 0 ;
  SIZE 272.140 BY 123.840 ;
  PIN lsb1a_n
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 271.100 0.000 271.440 0.400 ;
    END
  END lsb1a_n
  PIN lsb1a_p
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.700 0.000 1.040 0.400 ;
    END
  END lsb1a_p
  PIN lsb1b_n
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 271.800 0.000 272.140 0.400 ;
    END
  END lsb1b_n
  PIN lsb1b_p
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 0.000 0.000 0.340 0.400 ;
    END
  END lsb1b_p
  PIN lsb2a_n
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 269.700 0.000 270.040 0.400 ;
    END
  END lsb2a_n
  PIN lsb2a_p
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 2.100 0.000 2.440 0.400 ;
    END
  END lsb2a_p
  PIN lsb2b_n
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 270.400 0.000 270.740 0.400 ;
    END
  END lsb2b_n
  PIN lsb2b_p
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 1.400 0.000 1.740 0.400 ;
    END
  END lsb2b_p
  PIN lsb3a_n
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 268.300 0.000 268.640 0.400 ;
    END
  END lsb3a_n
  PIN lsb3a_p
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 3.500 0.000 3.840 0.400 ;
    END
  END lsb3a_p
  PIN lsb3b_n
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 269.000 0.000 269.340 0.400 ;
    END
  END lsb3b_n
  PIN lsb3b_p
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 2.800 0.000 3.140 0.400 ;
    END
  END lsb3b_p
  PIN midn
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 178.670 0.000 179.070 0.400 ;
    END
  END midn
  PIN midp
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met4 ;
        RECT 93.070 0.000 93.470 0.400 ;
    END
  END midp
  PIN msb1a_n
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 266.900 0.000 267.240 0.400 ;
    END
  END msb1a_n
  PIN msb1a_p
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 4.900 0.000 5.240 0.400 ;
    END
  END msb1a_p
  PIN msb1b_n
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 267.600 0.000 267.940 0.400 ;
    END
  END msb1b_n
  PIN msb1b_p
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 4.200 0.000 4.540 0.400 ;
    END
  END msb1b_p
  PIN msb2a_n
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 265.500 0.000 265.840 0.400 ;
    END
  END msb2a_n
  PIN msb2a_p
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 6.300 0.000 6.640 0.400 ;
    END
  END msb2a_p
  PIN msb2b_n
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 266.200 0.000 266.540 0.400 ;
    END
  END msb2b_n
  PIN msb2b_p
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 5.600 0.000 5.940 0.400 ;
    END
  END msb2b_p
  PIN msb3a_n
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 264.100 0.000 264.440 0.400 ;
    END
  END msb3a_n
  PIN msb3a_p
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 7.700 0.000 8.040 0.400 ;
    END
  END msb3a_p
  PIN msb3b_n
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 264.800 0.000 265.140 0.400 ;
    END
  END msb3b_n
  PIN msb3b_p
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 7.000 0.000 7.340 0.400 ;
    END
  END msb3b_p
  PIN msb4a_n
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 262.700 0.000 263.040 0.400 ;
    END
  END msb4a_n
  PIN msb4a_p
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 9.100 0.000 9.440 0.400 ;
    END
  END msb4a_p
  PIN msb4b_n
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 263.400 0.000 263.740 0.400 ;
    END
  END msb4b_n
  PIN msb4b_p
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 8.400 0.000 8.740 0.400 ;
    END
  END msb4b_p
  PIN topn
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 262.000 0.000 262.340 0.400 ;
    END
    PORT
      LAYER met4 ;
        RECT 205.870 0.000 206.270 0.400 ;
    END
  END topn
  PIN topp
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER met1 ;
        RECT 9.800 0.000 10.140 0.400 ;
    END
    PORT
      LAYER met4 ;
        RECT 65.870 0.000 66.270 0.400 ;
    END
  END topp
  PIN vss
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER met1 ;
        RECT 10.500 0.000 10.840 0.400 ;
    END
    PORT
      LAYER met1 ;
        RECT 261.300 0.000 261.640 0.400 ;
    END
  END vss
  OBS
    LAYER met1 ;
      RECT 0.000 0.000 272.140 123.840 ;
    LAYER met2 ;
      RECT 0.000 3.530 272.140 123.740 ;
    LAYER met3 ;
      RECT 13.970 0.000 258.170 121.100 ;
    LAYER met4 ;
      RECT 14.870 0.000 257.270 121.050 ;
  END
END cdac8_array

END LIBRARY
