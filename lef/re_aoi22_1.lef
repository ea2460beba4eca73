VERSION 5.8 ; 
BUSBITCHARS "[]" ; 
DIVIDERCHAR "/" ; 
MACRO re_aoi22_1
    CLASS CORE  ;
    FOREIGN re_aoi22_1 0.000 0.000 ;
    ORIGIN 0.000 0.000 ;
    SIZE 2.760 BY 2.720 ;
    SYMMETRY X Y R90 ;
    SITE unithd ;
    PIN A1 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        ANTENNAGATEAREA 0.241500  ;
        PORT 
            LAYER li1 ;
                RECT 0.605 0.275 0.790 0.595 ; 
                RECT 0.620 0.275 0.790 0.445 ; 
                RECT 0.620 0.275 0.790 0.785 ; 
                RECT 0.620 0.615 0.790 0.785 ; 
                RECT 0.620 0.615 0.790 1.125 ; 
                RECT 0.620 0.955 0.790 1.125 ; 
                RECT 0.620 0.955 1.030 1.125 ; 
                RECT 0.860 0.955 1.030 1.125 ; 
                RECT 0.860 0.995 1.030 1.325 ; 
        END 
    END A1 
    PIN A2 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        ANTENNAGATEAREA 0.243000  ;
        PORT 
            LAYER li1 ;
                RECT 0.145 0.955 0.345 1.275 ; 
                RECT 0.175 0.955 0.345 1.125 ; 
                RECT 0.175 0.995 0.345 1.325 ; 
        END 
    END A2 
    PIN B1 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        ANTENNAGATEAREA 0.244500  ;
        PORT 
            LAYER li1 ;
                RECT 1.340 0.955 1.510 1.125 ; 
                RECT 1.340 0.955 1.695 1.275 ; 
                RECT 1.340 0.995 1.510 1.325 ; 
        END 
    END B1 
    PIN B2 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        ANTENNAGATEAREA 0.246000  ;
        PORT 
            LAYER li1 ;
                RECT 1.985 0.955 2.195 1.275 ; 
                RECT 2.025 0.955 2.195 1.125 ; 
                RECT 2.025 0.995 2.195 1.325 ; 
        END 
    END B2 
    PIN VGND 
        DIRECTION INOUT ; 
        USE GROUND ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER met1 ;
                RECT 0.000 -0.240 2.760 0.240 ; 
        END 
    END VGND 
    PIN VNB 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER pwell ;
                RECT 0.000 0.105 2.760 1.015 ; 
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
    PIN VPWR 
        DIRECTION INOUT ; 
        USE POWER ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER met1 ;
                RECT 0.000 2.480 2.760 2.960 ; 
        END 
    END VPWR 
    PIN Y 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        ANTENNADIFFAREA 0.532925  ;
        PORT 
            LAYER li1 ;
                RECT 1.020 0.275 1.100 0.445 ; 
                RECT 1.020 0.615 1.100 0.785 ; 
                RECT 1.100 0.275 1.270 0.445 ; 
                RECT 1.100 0.275 1.270 0.785 ; 
                RECT 1.100 0.615 1.270 0.785 ; 
                RECT 1.100 0.615 1.510 0.785 ; 
                RECT 1.270 0.275 1.350 0.445 ; 
                RECT 1.340 0.615 1.510 0.785 ; 
                RECT 1.340 0.615 1.745 0.785 ; 
                RECT 1.495 1.535 1.575 1.705 ; 
                RECT 1.575 0.615 1.745 0.785 ; 
                RECT 1.575 0.615 1.985 0.785 ; 
                RECT 1.575 1.535 1.745 1.705 ; 
                RECT 1.575 1.535 1.985 1.705 ; 
                RECT 1.815 0.615 1.985 0.785 ; 
                RECT 1.815 0.615 2.195 0.785 ; 
                RECT 1.815 1.535 1.985 1.705 ; 
                RECT 1.815 1.535 2.195 1.705 ; 
                RECT 2.025 0.615 2.195 0.785 ; 
                RECT 2.025 0.615 2.675 0.785 ; 
                RECT 2.025 1.535 2.195 1.705 ; 
                RECT 2.025 1.535 2.675 1.705 ; 
                RECT 2.445 1.445 2.675 1.705 ; 
                RECT 2.505 0.615 2.675 0.785 ; 
                RECT 2.505 0.615 2.675 1.125 ; 
                RECT 2.505 0.955 2.675 1.125 ; 
                RECT 2.505 0.955 2.675 1.705 ; 
                RECT 2.505 1.535 2.675 1.705 ; 
        END 
    END Y 
    OBS 
        LAYER li1 ;
            RECT 0.000 -0.085 2.760 0.085 ; 
            RECT 0.085 -0.085 0.345 0.085 ; 
            RECT 0.095 0.615 0.175 0.785 ; 
            RECT 0.175 -0.085 0.345 0.445 ; 
            RECT 0.175 -0.085 0.555 0.085 ; 
            RECT 0.175 0.275 0.345 0.445 ; 
            RECT 0.175 0.275 0.345 0.785 ; 
            RECT 0.175 0.615 0.345 0.785 ; 
            RECT 0.345 0.615 0.425 0.785 ; 
            RECT 0.385 -0.085 0.790 0.085 ; 
            RECT 0.620 -0.085 1.030 0.085 ; 
            RECT 0.860 -0.085 1.270 0.085 ; 
            RECT 1.100 -0.085 1.510 0.085 ; 
            RECT 1.340 -0.085 1.745 0.085 ; 
            RECT 1.575 -0.085 1.985 0.085 ; 
            RECT 1.815 -0.085 2.195 0.085 ; 
            RECT 1.945 0.275 2.025 0.445 ; 
            RECT 2.025 -0.085 2.195 0.445 ; 
            RECT 2.025 -0.085 2.675 0.085 ; 
            RECT 2.025 0.275 2.195 0.445 ; 
            RECT 2.195 0.275 2.275 0.445 ; 
            RECT 0.000 2.635 2.760 2.805 ; 
            RECT 0.085 2.635 0.345 2.805 ; 
            RECT 0.175 2.635 0.555 2.805 ; 
            RECT 0.385 2.635 0.790 2.805 ; 
            RECT 0.540 1.875 0.620 2.045 ; 
            RECT 0.620 1.875 0.790 2.045 ; 
            RECT 0.620 1.875 0.790 2.385 ; 
            RECT 0.620 2.215 0.790 2.385 ; 
            RECT 0.620 2.215 0.790 2.805 ; 
            RECT 0.620 2.635 1.030 2.805 ; 
            RECT 0.790 1.875 0.870 2.045 ; 
            RECT 0.860 2.635 1.270 2.805 ; 
            RECT 1.100 2.635 1.510 2.805 ; 
            RECT 1.340 2.635 1.745 2.805 ; 
            RECT 1.575 2.635 1.985 2.805 ; 
            RECT 1.815 2.635 2.195 2.805 ; 
            RECT 2.025 2.635 2.675 2.805 ; 
            RECT 0.175 1.535 0.345 1.705 ; 
            RECT 0.175 1.535 0.345 2.045 ; 
            RECT 0.175 1.535 0.555 1.705 ; 
            RECT 0.175 1.875 0.345 2.045 ; 
            RECT 0.175 1.875 0.345 2.385 ; 
            RECT 0.175 2.215 0.345 2.385 ; 
            RECT 0.175 2.385 0.345 2.465 ; 
            RECT 0.385 1.535 0.555 1.705 ; 
            RECT 0.385 1.535 0.790 1.705 ; 
            RECT 0.620 1.535 0.790 1.705 ; 
            RECT 0.620 1.535 1.030 1.705 ; 
            RECT 0.860 1.535 1.030 1.705 ; 
            RECT 0.860 1.535 1.270 1.705 ; 
            RECT 1.100 1.535 1.270 1.705 ; 
            RECT 1.100 1.535 1.270 2.045 ; 
            RECT 1.100 1.875 1.270 2.045 ; 
            RECT 1.100 1.875 1.270 2.385 ; 
            RECT 1.100 1.875 1.510 2.045 ; 
            RECT 1.100 2.215 1.270 2.385 ; 
            RECT 1.100 2.385 1.270 2.465 ; 
            RECT 1.340 1.875 1.510 2.045 ; 
            RECT 1.340 1.875 1.745 2.045 ; 
            RECT 1.575 1.875 1.745 2.045 ; 
            RECT 1.575 1.875 1.985 2.045 ; 
            RECT 1.815 1.875 1.985 2.045 ; 
            RECT 1.815 1.875 2.195 2.045 ; 
            RECT 2.025 1.875 2.195 2.045 ; 
            RECT 2.025 1.875 2.195 2.385 ; 
            RECT 2.025 2.215 2.195 2.385 ; 
            RECT 2.025 2.385 2.195 2.465 ; 
            RECT 2.195 1.875 2.275 2.045 ; 
    END 
END re_aoi22_1 
END LIBRARY 

