VERSION 5.7 ;
NOWIREEXTENSIONATPIN ON ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;

MACRO stoicell__cgcelem2_1
  CLASS CORE ;
  FOREIGN stoicell__cgcelem2_1 ;
  ORIGIN 0.000 0.000 ;
  SIZE 2.760 BY 2.720 ;
  SYMMETRY X Y ;
  SITE unithd ;
  PIN VGND
    DIRECTION INOUT ;
    USE GROUND ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 -0.240 2.760 0.240 ;
    END
  END VGND
  PIN VPWR
    DIRECTION INOUT ;
    USE POWER ;
    SHAPE ABUTMENT ;
    PORT
      LAYER met1 ;
        RECT 0.000 2.480 2.760 2.960 ;
    END
  END VPWR
  PIN VNB
    DIRECTION INOUT ;
    USE GROUND ;
    PORT
      LAYER pwell ;
        RECT 0.000 -0.085 2.760 1.305 ;
    END
  END VNB
  PIN VPB
    DIRECTION INOUT ;
    USE POWER ;
    PORT
      LAYER nwell ;
        RECT -0.190 1.305 2.950 2.910 ;
    END
  END VPB
  PIN A
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.175500 ;
    PORT
      LAYER li1 ;
        RECT 0.375 1.165 0.545 1.495 ;
    END
  END A
  PIN B
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.175500 ;
    PORT
      LAYER li1 ;
        RECT 0.935 1.165 1.105 1.495 ;
    END
  END B
  PIN CK
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.063000 ;
    PORT
      LAYER li1 ;
        RECT 2.075 0.875 2.245 1.205 ;
    END
  END CK
  PIN CKN
    DIRECTION INPUT ;
    USE SIGNAL ;
    ANTENNAGATEAREA 0.112500 ;
    PORT
      LAYER li1 ;
        RECT 2.075 1.475 2.245 1.805 ;
    END
  END CKN
  PIN Y
    DIRECTION OUTPUT ;
    USE SIGNAL ;
    ANTENNADIFFAREA 0.339300 ;
    PORT
      LAYER li1 ;
        RECT 1.595 0.450 1.765 2.455 ;
    END
  END Y
  OBS
      LAYER li1 ;
        RECT 0.000 -0.085 2.760 0.085 ;
        RECT 0.000 2.635 2.760 2.805 ;
        RECT 0.275 0.085 0.445 0.910 ;
        RECT 0.275 1.665 0.445 2.635 ;
        RECT 0.715 0.450 0.885 0.910 ;
        RECT 0.715 1.665 0.885 2.455 ;
        RECT 1.155 0.450 1.325 0.910 ;
        RECT 1.155 1.665 1.325 2.455 ;
  END
END stoicell__cgcelem2_1

END LIBRARY
