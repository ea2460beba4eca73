VERSION 5.8 ; 
BUSBITCHARS "[]" ; 
DIVIDERCHAR "/" ; 
MACRO re_oai22_1
    CLASS CORE  ;
    FOREIGN re_oai22_1 0.000 0.000 ;
    ORIGIN 0.000 0.000 ;
    SIZE 2.760 BY 2.720 ;
    SYMMETRY X Y R90 ;
    SITE unithd ;
    PIN A1 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        ANTENNAGATEAREA 0.247500  ;
        PORT 
            LAYER li1 ;
                RECT 2.375 0.955 2.545 1.125 ; 
                RECT 2.375 0.955 2.615 1.275 ; 
                RECT 2.375 0.995 2.545 1.325 ; 
        END 
    END A1 
    PIN A2 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        ANTENNAGATEAREA 0.247500  ;
        PORT 
            LAYER li1 ;
                RECT 1.525 0.955 1.915 1.275 ; 
                RECT 1.745 0.955 1.915 1.125 ; 
                RECT 1.745 0.995 1.915 1.325 ; 
        END 
    END A2 
    PIN B1 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        ANTENNAGATEAREA 0.247500  ;
        PORT 
            LAYER li1 ;
                RECT 0.145 0.955 0.345 1.275 ; 
                RECT 0.175 0.955 0.345 1.125 ; 
                RECT 0.175 0.995 0.345 1.325 ; 
        END 
    END B1 
    PIN B2 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        ANTENNAGATEAREA 0.247500  ;
        PORT 
            LAYER li1 ;
                RECT 1.065 0.955 1.235 1.125 ; 
                RECT 1.065 0.955 1.235 1.275 ; 
                RECT 1.065 0.995 1.235 1.325 ; 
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
        ANTENNADIFFAREA 0.874500  ;
        PORT 
            LAYER li1 ;
                RECT 0.645 0.615 0.725 0.785 ; 
                RECT 0.725 0.615 0.895 0.785 ; 
                RECT 0.725 0.615 0.895 1.125 ; 
                RECT 0.725 0.955 0.895 1.125 ; 
                RECT 0.725 0.955 0.895 1.705 ; 
                RECT 0.725 1.535 0.895 1.705 ; 
                RECT 0.725 1.535 1.235 1.705 ; 
                RECT 0.895 0.615 0.975 0.785 ; 
                RECT 1.065 1.535 1.235 1.705 ; 
                RECT 1.065 1.535 1.575 1.705 ; 
                RECT 1.405 1.455 1.575 1.535 ; 
                RECT 1.405 1.535 1.575 1.705 ; 
                RECT 1.405 1.535 1.575 2.045 ; 
                RECT 1.405 1.785 1.695 2.045 ; 
                RECT 1.405 1.875 1.575 2.045 ; 
                RECT 1.405 1.875 1.575 2.385 ; 
                RECT 1.405 2.215 1.575 2.385 ; 
                RECT 1.405 2.385 1.575 2.465 ; 
        END 
    END Y 
    OBS 
        LAYER li1 ;
            RECT 0.000 -0.085 2.760 0.085 ; 
            RECT 0.085 -0.085 0.345 0.085 ; 
            RECT 0.175 -0.085 0.555 0.085 ; 
            RECT 0.385 -0.085 0.895 0.085 ; 
            RECT 0.725 -0.085 1.235 0.085 ; 
            RECT 1.065 -0.085 1.575 0.085 ; 
            RECT 1.405 -0.085 1.915 0.085 ; 
            RECT 1.745 -0.085 2.125 0.085 ; 
            RECT 1.875 0.275 1.955 0.445 ; 
            RECT 1.955 -0.085 2.125 0.445 ; 
            RECT 1.955 -0.085 2.335 0.085 ; 
            RECT 1.955 0.275 2.125 0.445 ; 
            RECT 2.125 0.275 2.205 0.445 ; 
            RECT 2.165 -0.085 2.545 0.085 ; 
            RECT 2.375 -0.085 2.675 0.085 ; 
            RECT 0.000 2.635 2.760 2.805 ; 
            RECT 0.085 2.635 0.345 2.805 ; 
            RECT 0.175 1.795 0.345 1.875 ; 
            RECT 0.175 1.875 0.345 2.045 ; 
            RECT 0.175 1.875 0.345 2.385 ; 
            RECT 0.175 2.215 0.345 2.385 ; 
            RECT 0.175 2.215 0.345 2.805 ; 
            RECT 0.175 2.635 0.555 2.805 ; 
            RECT 0.385 2.635 0.895 2.805 ; 
            RECT 0.725 2.635 1.235 2.805 ; 
            RECT 1.065 2.635 1.575 2.805 ; 
            RECT 1.405 2.635 1.915 2.805 ; 
            RECT 1.745 2.635 2.125 2.805 ; 
            RECT 1.955 2.635 2.335 2.805 ; 
            RECT 2.165 2.635 2.545 2.805 ; 
            RECT 2.295 1.535 2.375 1.705 ; 
            RECT 2.375 1.535 2.545 1.705 ; 
            RECT 2.375 1.535 2.545 2.045 ; 
            RECT 2.375 1.875 2.545 2.045 ; 
            RECT 2.375 1.875 2.545 2.385 ; 
            RECT 2.375 2.215 2.545 2.385 ; 
            RECT 2.375 2.215 2.545 2.805 ; 
            RECT 2.375 2.635 2.675 2.805 ; 
            RECT 2.545 1.535 2.625 1.705 ; 
            RECT 0.095 0.615 0.175 0.785 ; 
            RECT 0.175 0.275 0.345 0.445 ; 
            RECT 0.175 0.275 0.345 0.785 ; 
            RECT 0.175 0.275 0.555 0.445 ; 
            RECT 0.175 0.615 0.345 0.785 ; 
            RECT 0.345 0.615 0.425 0.785 ; 
            RECT 0.385 0.275 0.555 0.445 ; 
            RECT 0.385 0.275 0.895 0.445 ; 
            RECT 0.725 0.275 0.895 0.445 ; 
            RECT 0.725 0.275 1.235 0.445 ; 
            RECT 1.065 0.275 1.235 0.445 ; 
            RECT 1.065 0.275 1.575 0.445 ; 
            RECT 1.325 0.615 1.405 0.785 ; 
            RECT 1.405 0.275 1.575 0.445 ; 
            RECT 1.405 0.275 1.575 0.785 ; 
            RECT 1.405 0.615 1.575 0.785 ; 
            RECT 1.405 0.615 1.915 0.785 ; 
            RECT 1.575 0.275 1.655 0.445 ; 
            RECT 1.745 0.615 1.915 0.785 ; 
            RECT 1.745 0.615 2.125 0.785 ; 
            RECT 1.955 0.615 2.125 0.785 ; 
            RECT 1.955 0.615 2.335 0.785 ; 
            RECT 2.165 0.615 2.335 0.785 ; 
            RECT 2.165 0.615 2.545 0.785 ; 
            RECT 2.375 0.615 2.545 0.785 ; 
            RECT 2.545 0.615 2.625 0.785 ; 
    END 
END re_oai22_1 
END LIBRARY 

