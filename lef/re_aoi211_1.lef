VERSION 5.8 ; 
BUSBITCHARS "[]" ; 
DIVIDERCHAR "/" ; 
MACRO re_aoi211_1
    CLASS CORE  ;
    FOREIGN re_aoi211_1 0.000 0.000 ;
    ORIGIN 0.000 0.000 ;
    SIZE 2.760 BY 2.720 ;
    SYMMETRY X Y R90 ;
    SITE unithd ;
    PIN A1 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER li1 ;
                RECT 0.145 0.955 0.345 1.275 ; 
                RECT 0.175 0.955 0.345 1.125 ; 
                RECT 0.175 0.995 0.345 1.325 ; 
        END 
    END A1 
    PIN A2 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER li1 ;
                RECT 0.605 0.955 0.975 1.275 ; 
                RECT 0.805 0.955 0.975 1.125 ; 
                RECT 0.805 0.995 0.975 1.325 ; 
        END 
    END A2 
    PIN B1 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER li1 ;
                RECT 1.485 0.955 1.655 1.125 ; 
                RECT 1.485 0.955 1.655 1.705 ; 
                RECT 1.485 0.995 1.655 1.325 ; 
                RECT 1.485 1.535 1.655 1.705 ; 
                RECT 1.485 1.535 1.655 2.045 ; 
                RECT 1.485 1.875 1.655 2.045 ; 
                RECT 1.485 1.875 1.655 2.385 ; 
                RECT 1.485 2.125 1.695 2.385 ; 
                RECT 1.485 2.215 1.655 2.385 ; 
        END 
    END B1 
    PIN C1 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER li1 ;
                RECT 2.375 0.955 2.545 1.125 ; 
                RECT 2.375 0.955 2.615 1.275 ; 
                RECT 2.375 0.995 2.545 1.325 ; 
        END 
    END C1 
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
        PORT 
            LAYER li1 ;
                RECT 0.095 0.615 0.175 0.785 ; 
                RECT 0.175 0.615 0.345 0.785 ; 
                RECT 0.175 0.615 0.555 0.785 ; 
                RECT 0.385 0.615 0.555 0.785 ; 
                RECT 0.385 0.615 0.765 0.785 ; 
                RECT 0.595 0.615 0.765 0.785 ; 
                RECT 0.595 0.615 0.975 0.785 ; 
                RECT 0.805 0.615 0.975 0.785 ; 
                RECT 0.805 0.615 1.315 0.785 ; 
                RECT 1.145 0.615 1.315 0.785 ; 
                RECT 1.145 0.615 1.655 0.785 ; 
                RECT 1.485 0.615 1.655 0.785 ; 
                RECT 1.485 0.615 1.995 0.785 ; 
                RECT 1.745 0.275 1.825 0.445 ; 
                RECT 1.825 0.275 1.995 0.445 ; 
                RECT 1.825 0.275 1.995 0.785 ; 
                RECT 1.825 0.615 1.995 0.785 ; 
                RECT 1.825 0.615 1.995 1.125 ; 
                RECT 1.825 0.955 1.995 1.125 ; 
                RECT 1.825 0.955 1.995 1.705 ; 
                RECT 1.825 0.955 2.155 1.275 ; 
                RECT 1.825 1.535 1.995 1.705 ; 
                RECT 1.825 1.535 2.335 1.705 ; 
                RECT 1.995 0.275 2.075 0.445 ; 
                RECT 2.165 1.535 2.335 1.705 ; 
                RECT 2.165 1.535 2.545 1.705 ; 
                RECT 2.375 1.535 2.545 1.705 ; 
                RECT 2.375 1.535 2.545 2.045 ; 
                RECT 2.375 1.875 2.545 2.045 ; 
                RECT 2.375 1.875 2.545 2.385 ; 
                RECT 2.375 2.215 2.545 2.385 ; 
                RECT 2.375 2.385 2.545 2.465 ; 
                RECT 2.545 1.535 2.625 1.705 ; 
        END 
    END Y 
    OBS 
        LAYER li1 ;
            RECT 0.000 -0.085 2.760 0.085 ; 
            RECT 0.085 -0.085 0.345 0.085 ; 
            RECT 0.175 -0.085 0.555 0.085 ; 
            RECT 0.385 -0.085 0.765 0.085 ; 
            RECT 0.595 -0.085 0.975 0.085 ; 
            RECT 0.805 -0.085 1.315 0.085 ; 
            RECT 1.065 0.275 1.145 0.445 ; 
            RECT 1.145 -0.085 1.315 0.445 ; 
            RECT 1.145 -0.085 1.655 0.085 ; 
            RECT 1.145 0.275 1.315 0.445 ; 
            RECT 1.315 0.275 1.395 0.445 ; 
            RECT 1.485 -0.085 1.995 0.085 ; 
            RECT 1.825 -0.085 2.335 0.085 ; 
            RECT 2.165 -0.085 2.545 0.085 ; 
            RECT 2.295 0.615 2.375 0.785 ; 
            RECT 2.375 -0.085 2.545 0.445 ; 
            RECT 2.375 -0.085 2.675 0.085 ; 
            RECT 2.375 0.275 2.545 0.445 ; 
            RECT 2.375 0.275 2.545 0.785 ; 
            RECT 2.375 0.615 2.545 0.785 ; 
            RECT 2.545 0.615 2.625 0.785 ; 
            RECT 0.000 2.635 2.760 2.805 ; 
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
            RECT 0.805 2.635 1.315 2.805 ; 
            RECT 1.145 2.635 1.655 2.805 ; 
            RECT 1.485 2.635 1.995 2.805 ; 
            RECT 1.825 2.635 2.335 2.805 ; 
            RECT 2.165 2.635 2.545 2.805 ; 
            RECT 2.375 2.635 2.675 2.805 ; 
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
            RECT 0.805 1.535 1.315 1.705 ; 
            RECT 1.145 1.455 1.315 1.535 ; 
            RECT 1.145 1.535 1.315 1.705 ; 
            RECT 1.145 1.535 1.315 2.045 ; 
            RECT 1.145 1.875 1.315 2.045 ; 
            RECT 1.145 1.875 1.315 2.385 ; 
            RECT 1.145 2.215 1.315 2.385 ; 
            RECT 1.145 2.385 1.315 2.465 ; 
    END 
END re_aoi211_1 
END LIBRARY 

