VERSION 5.8 ; 
BUSBITCHARS "[]" ; 
DIVIDERCHAR "/" ; 
MACRO re_oai21_1
    CLASS CORE  ;
    FOREIGN re_oai21_1 0.000 0.000 ;
    ORIGIN 0.000 0.000 ;
    SIZE 1.840 BY 2.720 ;
    SYMMETRY X Y R90 ;
    SITE unithd ;
    PIN A1 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        ANTENNAGATEAREA 0.247500  ;
        PORT 
            LAYER li1 ;
                RECT 1.490 0.955 1.660 1.125 ; 
                RECT 1.490 0.955 1.695 1.275 ; 
                RECT 1.490 0.995 1.660 1.325 ; 
        END 
    END A1 
    PIN A2 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        ANTENNAGATEAREA 0.247500  ;
        PORT 
            LAYER li1 ;
                RECT 0.860 0.955 1.030 1.125 ; 
                RECT 0.860 0.955 1.235 1.275 ; 
                RECT 0.860 0.995 1.030 1.325 ; 
        END 
    END A2 
    PIN B1 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        ANTENNAGATEAREA 0.202500  ;
        PORT 
            LAYER li1 ;
                RECT 0.145 1.445 0.345 1.705 ; 
                RECT 0.175 1.300 0.345 1.630 ; 
                RECT 0.175 1.535 0.345 1.705 ; 
        END 
    END B1 
    PIN VGND 
        DIRECTION INOUT ; 
        USE GROUND ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER met1 ;
                RECT 0.000 -0.240 1.840 0.240 ; 
        END 
    END VGND 
    PIN VNB 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER pwell ;
                RECT 0.000 0.105 1.840 1.015 ; 
        END 
    END VNB 
    PIN VPB 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER nwell ;
                RECT -0.190 1.305 2.030 2.910 ; 
        END 
    END VPB 
    PIN VPWR 
        DIRECTION INOUT ; 
        USE POWER ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER met1 ;
                RECT 0.000 2.480 1.840 2.960 ; 
        END 
    END VPWR 
    PIN Y 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        ANTENNADIFFAREA 0.471500  ;
        PORT 
            LAYER li1 ;
                RECT 0.175 0.535 0.345 0.615 ; 
                RECT 0.175 0.615 0.345 0.785 ; 
                RECT 0.175 0.615 0.345 1.125 ; 
                RECT 0.175 0.955 0.345 1.125 ; 
                RECT 0.175 0.955 0.555 1.125 ; 
                RECT 0.385 0.955 0.555 1.125 ; 
                RECT 0.385 0.955 0.690 1.125 ; 
                RECT 0.520 0.955 0.690 1.125 ; 
                RECT 0.520 0.955 0.690 1.705 ; 
                RECT 0.520 1.535 0.690 1.705 ; 
                RECT 0.520 1.535 0.790 1.705 ; 
                RECT 0.605 2.125 0.790 2.385 ; 
                RECT 0.620 1.535 0.790 1.705 ; 
                RECT 0.620 1.535 0.790 2.045 ; 
                RECT 0.620 1.875 0.790 2.045 ; 
                RECT 0.620 1.875 0.790 2.385 ; 
                RECT 0.620 2.215 0.790 2.385 ; 
                RECT 0.620 2.385 0.790 2.465 ; 
        END 
    END Y 
    OBS 
        LAYER li1 ;
            RECT 0.000 -0.085 1.840 0.085 ; 
            RECT 0.085 -0.085 0.345 0.085 ; 
            RECT 0.175 -0.085 0.555 0.085 ; 
            RECT 0.385 -0.085 0.690 0.085 ; 
            RECT 0.520 -0.085 0.790 0.085 ; 
            RECT 0.620 -0.085 1.030 0.085 ; 
            RECT 0.860 -0.085 1.240 0.085 ; 
            RECT 0.990 0.275 1.070 0.445 ; 
            RECT 1.070 -0.085 1.240 0.445 ; 
            RECT 1.070 -0.085 1.450 0.085 ; 
            RECT 1.070 0.275 1.240 0.445 ; 
            RECT 1.240 0.275 1.320 0.445 ; 
            RECT 1.280 -0.085 1.660 0.085 ; 
            RECT 1.490 -0.085 1.755 0.085 ; 
            RECT 0.000 2.635 1.840 2.805 ; 
            RECT 0.085 2.635 0.345 2.805 ; 
            RECT 0.095 1.875 0.175 2.045 ; 
            RECT 0.175 1.875 0.345 2.045 ; 
            RECT 0.175 1.875 0.345 2.385 ; 
            RECT 0.175 2.215 0.345 2.385 ; 
            RECT 0.175 2.215 0.345 2.805 ; 
            RECT 0.175 2.635 0.555 2.805 ; 
            RECT 0.345 1.875 0.425 2.045 ; 
            RECT 0.385 2.635 0.690 2.805 ; 
            RECT 0.520 2.635 0.790 2.805 ; 
            RECT 0.620 2.635 1.030 2.805 ; 
            RECT 0.860 2.635 1.240 2.805 ; 
            RECT 1.070 2.635 1.450 2.805 ; 
            RECT 1.280 2.635 1.660 2.805 ; 
            RECT 1.490 1.795 1.660 1.875 ; 
            RECT 1.490 1.875 1.660 2.045 ; 
            RECT 1.490 1.875 1.660 2.385 ; 
            RECT 1.490 2.215 1.660 2.385 ; 
            RECT 1.490 2.215 1.660 2.805 ; 
            RECT 1.490 2.635 1.755 2.805 ; 
            RECT 0.540 0.615 0.620 0.785 ; 
            RECT 0.620 0.615 0.790 0.785 ; 
            RECT 0.620 0.615 1.030 0.785 ; 
            RECT 0.860 0.615 1.030 0.785 ; 
            RECT 0.860 0.615 1.240 0.785 ; 
            RECT 1.070 0.615 1.240 0.785 ; 
            RECT 1.070 0.615 1.450 0.785 ; 
            RECT 1.280 0.615 1.450 0.785 ; 
            RECT 1.280 0.615 1.660 0.785 ; 
            RECT 1.490 0.615 1.660 0.785 ; 
            RECT 1.660 0.615 1.740 0.785 ; 
    END 
END re_oai21_1 
END LIBRARY 

