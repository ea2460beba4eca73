VERSION 5.8 ; 
BUSBITCHARS "[]" ; 
DIVIDERCHAR "/" ; 
MACRO re_aoi221_1
    CLASS CORE  ;
    FOREIGN re_aoi221_1 0.000 0.000 ;
    ORIGIN 0.000 0.000 ;
    SIZE 3.220 BY 2.720 ;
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
    PIN B2 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        ANTENNAGATEAREA 0.247500  ;
        PORT 
            LAYER li1 ;
                RECT 1.955 0.955 2.125 1.125 ; 
                RECT 1.955 0.955 2.155 1.275 ; 
                RECT 1.955 0.995 2.125 1.325 ; 
        END 
    END B2 
    PIN C1 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        ANTENNAGATEAREA 0.247500  ;
        PORT 
            LAYER li1 ;
                RECT 2.445 0.955 2.755 1.275 ; 
                RECT 2.585 0.955 2.755 1.125 ; 
                RECT 2.585 0.995 2.755 1.325 ; 
        END 
    END C1 
    PIN VGND 
        DIRECTION INOUT ; 
        USE GROUND ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER met1 ;
                RECT 0.000 -0.240 3.220 0.240 ; 
        END 
    END VGND 
    PIN VNB 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER pwell ;
                RECT 0.000 0.105 3.220 1.015 ; 
        END 
    END VNB 
    PIN VPB 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER nwell ;
                RECT -0.190 1.305 3.410 2.910 ; 
        END 
    END VPB 
    PIN VPWR 
        DIRECTION INOUT ; 
        USE POWER ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER met1 ;
                RECT 0.000 2.480 3.220 2.960 ; 
        END 
    END VPWR 
    PIN Y 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        ANTENNADIFFAREA 0.604500  ;
        PORT 
            LAYER li1 ;
                RECT 0.935 0.275 1.015 0.445 ; 
                RECT 0.935 0.615 1.015 0.785 ; 
                RECT 1.015 0.275 1.185 0.445 ; 
                RECT 1.015 0.275 1.185 0.785 ; 
                RECT 1.015 0.615 1.185 0.785 ; 
                RECT 1.015 0.615 1.395 0.785 ; 
                RECT 1.185 0.275 1.265 0.445 ; 
                RECT 1.225 0.615 1.395 0.785 ; 
                RECT 1.225 0.615 1.605 0.785 ; 
                RECT 1.435 0.615 1.605 0.785 ; 
                RECT 1.435 0.615 2.125 0.785 ; 
                RECT 1.955 0.615 2.125 0.785 ; 
                RECT 1.955 0.615 2.335 0.785 ; 
                RECT 2.165 0.615 2.335 0.785 ; 
                RECT 2.165 0.615 2.545 0.785 ; 
                RECT 2.375 0.615 2.545 0.785 ; 
                RECT 2.375 0.615 2.755 0.785 ; 
                RECT 2.585 0.615 2.755 0.785 ; 
                RECT 2.585 0.615 2.965 0.785 ; 
                RECT 2.795 0.615 2.965 0.785 ; 
                RECT 2.795 0.615 3.135 0.785 ; 
                RECT 2.795 1.535 2.965 1.705 ; 
                RECT 2.795 1.535 2.965 2.045 ; 
                RECT 2.795 1.535 3.135 1.705 ; 
                RECT 2.795 1.875 2.965 2.045 ; 
                RECT 2.795 1.875 2.965 2.385 ; 
                RECT 2.795 2.125 3.075 2.385 ; 
                RECT 2.795 2.215 2.965 2.385 ; 
                RECT 2.795 2.385 2.965 2.465 ; 
                RECT 2.965 0.615 3.135 0.785 ; 
                RECT 2.965 0.615 3.135 1.125 ; 
                RECT 2.965 0.955 3.135 1.125 ; 
                RECT 2.965 0.955 3.135 1.705 ; 
                RECT 2.965 1.535 3.135 1.705 ; 
        END 
    END Y 
    OBS 
        LAYER li1 ;
            RECT 0.000 -0.085 3.220 0.085 ; 
            RECT 0.085 -0.085 0.345 0.085 ; 
            RECT 0.095 0.615 0.175 0.785 ; 
            RECT 0.175 -0.085 0.345 0.445 ; 
            RECT 0.175 -0.085 0.555 0.085 ; 
            RECT 0.175 0.275 0.345 0.445 ; 
            RECT 0.175 0.275 0.345 0.785 ; 
            RECT 0.175 0.615 0.345 0.785 ; 
            RECT 0.345 0.615 0.425 0.785 ; 
            RECT 0.385 -0.085 0.765 0.085 ; 
            RECT 0.595 -0.085 0.975 0.085 ; 
            RECT 0.805 -0.085 1.185 0.085 ; 
            RECT 1.015 -0.085 1.395 0.085 ; 
            RECT 1.225 -0.085 1.605 0.085 ; 
            RECT 1.435 -0.085 2.125 0.085 ; 
            RECT 1.955 -0.085 2.335 0.085 ; 
            RECT 2.165 -0.085 2.545 0.085 ; 
            RECT 2.295 0.275 2.375 0.445 ; 
            RECT 2.375 -0.085 2.545 0.445 ; 
            RECT 2.375 -0.085 2.755 0.085 ; 
            RECT 2.375 0.275 2.545 0.445 ; 
            RECT 2.545 0.275 2.625 0.445 ; 
            RECT 2.585 -0.085 2.965 0.085 ; 
            RECT 2.795 -0.085 3.135 0.085 ; 
            RECT 0.000 2.635 3.220 2.805 ; 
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
            RECT 1.435 2.635 2.125 2.805 ; 
            RECT 1.955 2.635 2.335 2.805 ; 
            RECT 2.165 2.635 2.545 2.805 ; 
            RECT 2.375 2.635 2.755 2.805 ; 
            RECT 2.585 2.635 2.965 2.805 ; 
            RECT 2.795 2.635 3.135 2.805 ; 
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
            RECT 1.015 1.535 1.395 1.705 ; 
            RECT 1.015 1.875 1.185 2.045 ; 
            RECT 1.015 1.875 1.185 2.385 ; 
            RECT 1.015 2.215 1.185 2.385 ; 
            RECT 1.015 2.385 1.185 2.465 ; 
            RECT 1.225 1.535 1.395 1.705 ; 
            RECT 1.225 1.535 1.605 1.705 ; 
            RECT 1.435 1.535 1.605 1.705 ; 
            RECT 1.435 1.535 2.125 1.705 ; 
            RECT 1.875 1.875 1.955 2.045 ; 
            RECT 1.955 1.535 2.125 1.705 ; 
            RECT 1.955 1.535 2.125 2.045 ; 
            RECT 1.955 1.875 2.125 2.045 ; 
            RECT 2.125 1.875 2.205 2.045 ; 
            RECT 1.355 1.875 1.435 2.045 ; 
            RECT 1.355 2.215 1.435 2.385 ; 
            RECT 1.435 1.875 1.605 2.045 ; 
            RECT 1.435 1.875 1.605 2.385 ; 
            RECT 1.435 2.215 1.605 2.385 ; 
            RECT 1.435 2.215 2.125 2.385 ; 
            RECT 1.605 1.875 1.685 2.045 ; 
            RECT 1.955 2.215 2.125 2.385 ; 
            RECT 1.955 2.215 2.335 2.385 ; 
            RECT 2.165 2.215 2.335 2.385 ; 
            RECT 2.165 2.215 2.545 2.385 ; 
            RECT 2.295 1.535 2.375 1.705 ; 
            RECT 2.375 1.535 2.545 1.705 ; 
            RECT 2.375 1.535 2.545 2.045 ; 
            RECT 2.375 1.875 2.545 2.045 ; 
            RECT 2.375 1.875 2.545 2.385 ; 
            RECT 2.375 2.215 2.545 2.385 ; 
            RECT 2.375 2.385 2.545 2.465 ; 
            RECT 2.545 1.535 2.625 1.705 ; 
    END 
END re_aoi221_1 
END LIBRARY 

