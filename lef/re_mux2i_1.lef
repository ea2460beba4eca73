VERSION 5.8 ; 
BUSBITCHARS "[]" ; 
DIVIDERCHAR "/" ; 
MACRO re_mux2i_1
    CLASS CORE  ;
    FOREIGN re_mux2i_1 0.000 0.000 ;
    ORIGIN 0.000 0.000 ;
    SIZE 4.600 BY 2.720 ;
    SYMMETRY X Y R90 ;
    SITE unithd ;
    PIN A0 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER li1 ;
                RECT 1.985 0.955 2.255 1.275 ; 
                RECT 2.085 0.955 2.255 1.125 ; 
                RECT 2.085 0.995 2.255 1.325 ; 
        END 
    END A0 
    PIN A1 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER li1 ;
                RECT 2.765 0.955 2.935 1.125 ; 
                RECT 2.765 0.955 3.075 1.275 ; 
                RECT 2.765 0.995 2.935 1.325 ; 
        END 
    END A1 
    PIN S 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER li1 ;
                RECT 0.425 0.955 0.595 1.125 ; 
                RECT 0.425 0.955 0.935 1.125 ; 
                RECT 0.425 0.995 0.595 1.325 ; 
                RECT 0.765 0.615 0.935 0.785 ; 
                RECT 0.765 0.615 0.935 1.125 ; 
                RECT 0.765 0.615 1.275 0.785 ; 
                RECT 0.765 0.955 0.935 1.125 ; 
                RECT 1.105 0.615 1.275 0.785 ; 
                RECT 1.105 0.615 1.485 0.785 ; 
                RECT 1.315 0.275 1.485 0.445 ; 
                RECT 1.315 0.275 1.485 0.785 ; 
                RECT 1.315 0.275 2.045 0.445 ; 
                RECT 1.315 0.615 1.485 0.785 ; 
                RECT 1.875 0.275 2.045 0.445 ; 
                RECT 1.875 0.275 2.255 0.445 ; 
                RECT 2.085 0.275 2.255 0.445 ; 
                RECT 2.085 0.275 2.595 0.445 ; 
                RECT 2.425 0.275 2.595 0.445 ; 
                RECT 2.425 0.275 2.935 0.445 ; 
                RECT 2.765 0.275 2.935 0.445 ; 
                RECT 2.765 0.275 3.145 0.445 ; 
                RECT 2.975 0.275 3.145 0.445 ; 
                RECT 2.975 0.275 3.705 0.445 ; 
                RECT 3.365 0.955 3.705 1.275 ; 
                RECT 3.535 0.275 3.705 0.445 ; 
                RECT 3.535 0.275 3.705 0.785 ; 
                RECT 3.535 0.615 3.705 0.785 ; 
                RECT 3.535 0.615 3.705 1.125 ; 
                RECT 3.535 0.955 3.705 1.125 ; 
                RECT 3.535 0.955 3.915 1.125 ; 
                RECT 3.745 0.955 3.915 1.125 ; 
                RECT 3.745 0.955 4.125 1.125 ; 
                RECT 3.955 0.955 4.125 1.125 ; 
                RECT 3.955 0.995 4.125 1.325 ; 
        END 
    END S 
    PIN VGND 
        DIRECTION INOUT ; 
        USE GROUND ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER met1 ;
                RECT 0.000 -0.240 4.600 0.240 ; 
        END 
    END VGND 
    PIN VNB 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER pwell ;
                RECT 0.000 0.105 4.600 1.015 ; 
        END 
    END VNB 
    PIN VPB 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER nwell ;
                RECT -0.190 1.305 4.790 2.910 ; 
        END 
    END VPB 
    PIN VPWR 
        DIRECTION INOUT ; 
        USE POWER ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER met1 ;
                RECT 0.000 2.480 4.600 2.960 ; 
        END 
    END VPWR 
    PIN Y 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER li1 ;
                RECT 2.345 0.615 2.425 0.785 ; 
                RECT 2.345 1.535 2.425 1.705 ; 
                RECT 2.425 0.615 2.595 0.785 ; 
                RECT 2.425 0.615 2.595 1.125 ; 
                RECT 2.425 0.955 2.595 1.125 ; 
                RECT 2.425 0.955 2.595 1.705 ; 
                RECT 2.425 1.535 2.595 1.705 ; 
                RECT 2.425 1.535 2.935 1.705 ; 
                RECT 2.595 0.615 2.675 0.785 ; 
                RECT 2.765 1.535 2.935 1.705 ; 
                RECT 2.765 1.535 3.145 1.705 ; 
                RECT 2.975 1.535 3.145 1.705 ; 
                RECT 2.975 1.535 3.705 1.705 ; 
                RECT 3.365 1.445 3.705 1.705 ; 
                RECT 3.535 1.535 3.705 1.705 ; 
        END 
    END Y 
    OBS 
        LAYER li1 ;
            RECT 0.085 0.615 0.255 0.785 ; 
            RECT 0.085 0.615 0.255 1.125 ; 
            RECT 0.085 0.615 0.385 0.785 ; 
            RECT 0.085 0.955 0.255 1.125 ; 
            RECT 0.085 0.955 0.255 1.705 ; 
            RECT 0.085 1.535 0.255 1.705 ; 
            RECT 0.085 1.535 0.385 1.705 ; 
            RECT 0.135 0.275 0.215 0.445 ; 
            RECT 0.215 0.275 0.385 0.445 ; 
            RECT 0.215 0.275 0.385 0.785 ; 
            RECT 0.215 0.615 0.385 0.785 ; 
            RECT 0.215 1.535 0.385 1.705 ; 
            RECT 0.215 1.535 0.385 2.045 ; 
            RECT 0.215 1.535 0.595 1.705 ; 
            RECT 0.215 1.875 0.385 2.045 ; 
            RECT 0.215 1.875 0.385 2.385 ; 
            RECT 0.215 2.215 0.385 2.385 ; 
            RECT 0.215 2.385 0.385 2.465 ; 
            RECT 0.385 0.275 0.465 0.445 ; 
            RECT 0.385 0.615 0.465 0.785 ; 
            RECT 0.425 1.535 0.595 1.705 ; 
            RECT 0.425 1.535 0.935 1.705 ; 
            RECT 0.765 1.535 0.935 1.705 ; 
            RECT 0.765 1.535 1.275 1.705 ; 
            RECT 1.105 0.955 1.275 1.125 ; 
            RECT 1.105 0.955 1.275 1.705 ; 
            RECT 1.105 0.995 1.275 1.325 ; 
            RECT 1.105 1.535 1.275 1.705 ; 
            RECT 0.000 -0.085 4.600 0.085 ; 
            RECT 0.085 -0.085 0.385 0.085 ; 
            RECT 0.215 -0.085 0.595 0.085 ; 
            RECT 0.425 -0.085 0.935 0.085 ; 
            RECT 0.685 0.275 0.765 0.445 ; 
            RECT 0.765 -0.085 0.935 0.445 ; 
            RECT 0.765 -0.085 1.275 0.085 ; 
            RECT 0.765 0.275 0.935 0.445 ; 
            RECT 0.935 0.275 1.015 0.445 ; 
            RECT 1.105 -0.085 1.485 0.085 ; 
            RECT 1.315 -0.085 2.045 0.085 ; 
            RECT 1.875 -0.085 2.255 0.085 ; 
            RECT 2.085 -0.085 2.595 0.085 ; 
            RECT 2.425 -0.085 2.935 0.085 ; 
            RECT 2.765 -0.085 3.145 0.085 ; 
            RECT 2.975 -0.085 3.705 0.085 ; 
            RECT 3.535 -0.085 3.915 0.085 ; 
            RECT 3.745 -0.085 4.125 0.085 ; 
            RECT 3.875 0.615 3.955 0.785 ; 
            RECT 3.955 -0.085 4.125 0.445 ; 
            RECT 3.955 -0.085 4.515 0.085 ; 
            RECT 3.955 0.275 4.125 0.445 ; 
            RECT 3.955 0.275 4.125 0.785 ; 
            RECT 3.955 0.615 4.125 0.785 ; 
            RECT 4.125 0.615 4.205 0.785 ; 
            RECT 0.000 2.635 4.600 2.805 ; 
            RECT 0.085 2.635 0.385 2.805 ; 
            RECT 0.215 2.635 0.595 2.805 ; 
            RECT 0.425 2.635 0.935 2.805 ; 
            RECT 0.685 1.875 0.765 2.045 ; 
            RECT 0.765 1.875 0.935 2.045 ; 
            RECT 0.765 1.875 0.935 2.385 ; 
            RECT 0.765 2.215 0.935 2.385 ; 
            RECT 0.765 2.215 0.935 2.805 ; 
            RECT 0.765 2.635 1.275 2.805 ; 
            RECT 0.935 1.875 1.015 2.045 ; 
            RECT 1.105 2.635 1.485 2.805 ; 
            RECT 1.315 2.635 2.045 2.805 ; 
            RECT 1.875 2.635 2.255 2.805 ; 
            RECT 2.085 2.635 2.595 2.805 ; 
            RECT 2.425 2.635 2.935 2.805 ; 
            RECT 2.765 2.635 3.145 2.805 ; 
            RECT 2.975 2.635 3.705 2.805 ; 
            RECT 3.535 2.635 3.915 2.805 ; 
            RECT 3.745 2.635 4.125 2.805 ; 
            RECT 3.875 1.535 3.955 1.705 ; 
            RECT 3.955 1.535 4.125 1.705 ; 
            RECT 3.955 1.535 4.125 2.045 ; 
            RECT 3.955 1.875 4.125 2.045 ; 
            RECT 3.955 1.875 4.125 2.385 ; 
            RECT 3.955 2.215 4.125 2.385 ; 
            RECT 3.955 2.215 4.125 2.805 ; 
            RECT 3.955 2.635 4.515 2.805 ; 
            RECT 4.125 1.535 4.205 1.705 ; 
            RECT 1.235 1.875 1.315 2.045 ; 
            RECT 1.315 1.875 1.485 2.045 ; 
            RECT 1.315 1.875 1.485 2.385 ; 
            RECT 1.315 2.215 1.485 2.385 ; 
            RECT 1.315 2.215 2.045 2.385 ; 
            RECT 1.315 2.385 1.485 2.465 ; 
            RECT 1.485 1.875 1.565 2.045 ; 
            RECT 1.875 2.215 2.045 2.385 ; 
            RECT 1.875 2.215 2.255 2.385 ; 
            RECT 2.085 2.215 2.255 2.385 ; 
            RECT 2.085 2.215 2.595 2.385 ; 
            RECT 2.425 2.215 2.595 2.385 ; 
            RECT 2.425 2.215 2.935 2.385 ; 
            RECT 2.765 2.215 2.935 2.385 ; 
            RECT 2.765 2.215 3.145 2.385 ; 
            RECT 2.975 2.215 3.145 2.385 ; 
            RECT 3.145 2.215 3.225 2.385 ; 
            RECT 1.795 1.535 1.875 1.705 ; 
            RECT 1.795 1.875 1.875 2.045 ; 
            RECT 1.875 1.535 2.045 1.705 ; 
            RECT 1.875 1.535 2.045 2.045 ; 
            RECT 1.875 1.875 2.045 2.045 ; 
            RECT 1.875 1.875 2.255 2.045 ; 
            RECT 2.045 1.535 2.125 1.705 ; 
            RECT 2.085 1.875 2.255 2.045 ; 
            RECT 2.085 1.875 2.595 2.045 ; 
            RECT 2.425 1.875 2.595 2.045 ; 
            RECT 2.425 1.875 2.935 2.045 ; 
            RECT 2.765 1.875 2.935 2.045 ; 
            RECT 2.765 1.875 3.145 2.045 ; 
            RECT 2.975 1.875 3.145 2.045 ; 
            RECT 2.975 1.875 3.705 2.045 ; 
            RECT 3.535 1.875 3.705 2.045 ; 
            RECT 3.535 1.875 3.705 2.385 ; 
            RECT 3.535 2.215 3.705 2.385 ; 
            RECT 3.535 2.385 3.705 2.465 ; 
            RECT 3.705 1.875 3.785 2.045 ; 
    END 
END re_mux2i_1 
END LIBRARY 

