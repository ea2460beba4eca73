VERSION 5.8 ; 
BUSBITCHARS "[]" ; 
DIVIDERCHAR "/" ; 
MACRO re_aoi21_1
    CLASS CORE  ;
    FOREIGN re_aoi21_1 0.000 0.000 ;
    ORIGIN 0.000 0.000 ;
    SIZE 2.300 BY 2.720 ;
    SYMMETRY X Y R90 ;
    SITE unithd ;
    PIN A1 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        ANTENNAGATEAREA 0.247500  ;
        PORT 
            LAYER li1 ;
                RECT 0.605 0.955 0.975 1.275 ; 
                RECT 0.805 0.955 0.975 1.125 ; 
                RECT 0.805 0.995 0.975 1.325 ; 
        END 
    END A1 
    PIN A2 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        ANTENNAGATEAREA 0.247500  ;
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
        ANTENNAGATEAREA 0.247500  ;
        PORT 
            LAYER li1 ;
                RECT 1.435 0.955 1.605 1.125 ; 
                RECT 1.435 0.955 1.695 1.275 ; 
                RECT 1.435 0.995 1.605 1.325 ; 
        END 
    END B1 
    PIN VGND 
        DIRECTION INOUT ; 
        USE GROUND ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER met1 ;
                RECT 0.000 -0.240 2.300 0.240 ; 
        END 
    END VGND 
    PIN VNB 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER pwell ;
                RECT 0.000 0.105 2.300 1.015 ; 
        END 
    END VNB 
    PIN VPB 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER nwell ;
                RECT -0.190 1.305 2.490 2.910 ; 
        END 
    END VPB 
    PIN VPWR 
        DIRECTION INOUT ; 
        USE POWER ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER met1 ;
                RECT 0.000 2.480 2.300 2.960 ; 
        END 
    END VPWR 
    PIN Y 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        ANTENNADIFFAREA 0.435500  ;
        PORT 
            LAYER li1 ;
                RECT 0.935 0.275 1.015 0.445 ; 
                RECT 1.015 0.275 1.185 0.445 ; 
                RECT 1.015 0.275 1.395 0.445 ; 
                RECT 1.225 0.275 1.395 0.445 ; 
                RECT 1.225 0.275 1.605 0.445 ; 
                RECT 1.435 0.275 1.605 0.445 ; 
                RECT 1.435 0.275 2.215 0.445 ; 
                RECT 1.435 1.535 1.605 1.705 ; 
                RECT 1.435 1.535 1.605 2.045 ; 
                RECT 1.435 1.535 2.215 1.705 ; 
                RECT 1.435 1.875 1.605 2.045 ; 
                RECT 1.435 1.875 1.605 2.385 ; 
                RECT 1.435 2.215 1.605 2.385 ; 
                RECT 1.435 2.385 1.605 2.465 ; 
                RECT 1.985 0.615 2.215 0.935 ; 
                RECT 2.045 0.275 2.215 0.445 ; 
                RECT 2.045 0.275 2.215 0.785 ; 
                RECT 2.045 0.615 2.215 0.785 ; 
                RECT 2.045 0.615 2.215 1.125 ; 
                RECT 2.045 0.955 2.215 1.125 ; 
                RECT 2.045 0.955 2.215 1.705 ; 
                RECT 2.045 1.535 2.215 1.705 ; 
        END 
    END Y 
    OBS 
        LAYER li1 ;
            RECT 0.000 -0.085 2.300 0.085 ; 
            RECT 0.085 -0.085 0.345 0.085 ; 
            RECT 0.095 0.615 0.175 0.785 ; 
            RECT 0.175 -0.085 0.345 0.445 ; 
            RECT 0.175 -0.085 0.555 0.085 ; 
            RECT 0.175 0.275 0.345 0.445 ; 
            RECT 0.175 0.275 0.345 0.785 ; 
            RECT 0.175 0.615 0.345 0.785 ; 
            RECT 0.175 0.615 0.555 0.785 ; 
            RECT 0.385 -0.085 0.765 0.085 ; 
            RECT 0.385 0.615 0.555 0.785 ; 
            RECT 0.385 0.615 0.765 0.785 ; 
            RECT 0.595 -0.085 0.975 0.085 ; 
            RECT 0.595 0.615 0.765 0.785 ; 
            RECT 0.595 0.615 0.975 0.785 ; 
            RECT 0.805 -0.085 1.185 0.085 ; 
            RECT 0.805 0.615 0.975 0.785 ; 
            RECT 0.805 0.615 1.185 0.785 ; 
            RECT 1.015 -0.085 1.395 0.085 ; 
            RECT 1.015 0.615 1.185 0.785 ; 
            RECT 1.015 0.615 1.395 0.785 ; 
            RECT 1.225 -0.085 1.605 0.085 ; 
            RECT 1.225 0.615 1.395 0.785 ; 
            RECT 1.225 0.615 1.605 0.785 ; 
            RECT 1.435 -0.085 2.215 0.085 ; 
            RECT 1.435 0.615 1.605 0.785 ; 
            RECT 1.605 0.615 1.685 0.785 ; 
            RECT 0.000 2.635 2.300 2.805 ; 
            RECT 0.085 2.635 0.345 2.805 ; 
            RECT 0.175 2.635 0.555 2.805 ; 
            RECT 0.385 2.635 0.765 2.805 ; 
            RECT 0.515 1.875 0.595 2.045 ; 
            RECT 0.595 1.875 0.765 2.045 ; 
            RECT 0.595 1.875 0.765 2.385 ; 
            RECT 0.595 2.215 0.765 2.385 ; 
            RECT 0.595 2.215 0.765 2.805 ; 
            RECT 0.595 2.635 0.975 2.805 ; 
            RECT 0.765 1.875 0.845 2.045 ; 
            RECT 0.805 2.635 1.185 2.805 ; 
            RECT 1.015 2.635 1.395 2.805 ; 
            RECT 1.225 2.635 1.605 2.805 ; 
            RECT 1.435 2.635 2.215 2.805 ; 
            RECT 0.175 1.535 0.345 1.705 ; 
            RECT 0.175 1.535 0.345 2.045 ; 
            RECT 0.175 1.535 0.555 1.705 ; 
            RECT 0.175 1.875 0.345 2.045 ; 
            RECT 0.175 1.875 0.345 2.385 ; 
            RECT 0.175 2.215 0.345 2.385 ; 
            RECT 0.175 2.385 0.345 2.465 ; 
            RECT 0.385 1.535 0.555 1.705 ; 
            RECT 0.385 1.535 0.765 1.705 ; 
            RECT 0.595 1.535 0.765 1.705 ; 
            RECT 0.595 1.535 0.975 1.705 ; 
            RECT 0.805 1.535 0.975 1.705 ; 
            RECT 0.805 1.535 1.185 1.705 ; 
            RECT 1.015 1.535 1.185 1.705 ; 
            RECT 1.015 1.535 1.185 2.045 ; 
            RECT 1.015 1.875 1.185 2.045 ; 
            RECT 1.015 1.875 1.185 2.385 ; 
            RECT 1.015 2.215 1.185 2.385 ; 
            RECT 1.015 2.385 1.185 2.465 ; 
            RECT 1.185 1.535 1.265 1.705 ; 
    END 
END re_aoi21_1 
END LIBRARY 

