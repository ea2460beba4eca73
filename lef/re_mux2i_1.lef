VERSION 5.8 ; 
BUSBITCHARS "[]" ; 
DIVIDERCHAR "/" ; 
MACRO re_mux2i_1
    CLASS CORE  ;
    FOREIGN re_mux2i_1 0.000 0.000 ;
    ORIGIN 0.000 0.000 ;
    SIZE 3.680 BY 2.720 ;
    SYMMETRY X Y R90 ;
    SITE unithd ;
    PIN A0 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        ANTENNAGATEAREA 0.247500  ;
        PORT 
            LAYER li1 ;
                RECT 2.375 0.955 2.545 1.125 ; 
                RECT 2.375 0.955 2.615 1.275 ; 
                RECT 2.375 0.995 2.545 1.325 ; 
        END 
    END A0 
    PIN A1 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        ANTENNAGATEAREA 0.247500  ;
        PORT 
            LAYER li1 ;
                RECT 1.525 0.955 1.705 1.275 ; 
                RECT 1.535 0.955 1.705 1.125 ; 
                RECT 1.535 0.995 1.705 1.325 ; 
        END 
    END A1 
    PIN S 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        ANTENNAGATEAREA 0.495000  ;
        PORT 
            LAYER li1 ;
                RECT 1.015 0.955 1.185 1.125 ; 
                RECT 1.015 0.955 1.235 1.275 ; 
                RECT 1.015 0.995 1.185 1.325 ; 
        END 
    END S 
    PIN VGND 
        DIRECTION INOUT ; 
        USE GROUND ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER met1 ;
                RECT 0.000 -0.240 3.680 0.240 ; 
        END 
    END VGND 
    PIN VNB 
        DIRECTION INOUT ; 
        USE GROUND ; 
        PORT 
            LAYER pwell ;
                RECT 0.000 0.105 3.680 1.015 ; 
        END 
    END VNB 
    PIN VPB 
        DIRECTION INOUT ; 
        USE POWER ; 
        PORT 
            LAYER nwell ;
                RECT -0.190 1.305 3.870 2.910 ; 
        END 
    END VPB 
    PIN VPWR 
        DIRECTION INOUT ; 
        USE POWER ; 
        SHAPE ABUTMENT ; 
        PORT 
            LAYER met1 ;
                RECT 0.000 2.480 3.680 2.960 ; 
        END 
    END VPWR 
    PIN Y 
        DIRECTION OUTPUT ; 
        USE SIGNAL ; 
        ANTENNADIFFAREA 0.445500  ;
        PORT 
            LAYER li1 ;
                RECT 1.875 0.615 1.955 0.785 ; 
                RECT 1.875 1.535 1.955 1.705 ; 
                RECT 1.955 0.615 2.125 0.785 ; 
                RECT 1.955 0.615 2.125 1.125 ; 
                RECT 1.955 0.615 2.155 0.935 ; 
                RECT 1.955 0.955 2.125 1.125 ; 
                RECT 1.955 0.955 2.125 1.705 ; 
                RECT 1.955 1.535 2.125 1.705 ; 
                RECT 2.125 0.615 2.205 0.785 ; 
                RECT 2.125 1.535 2.205 1.705 ; 
        END 
    END Y 
    OBS 
        LAYER li1 ;
            RECT 0.095 0.615 0.175 0.785 ; 
            RECT 0.175 0.615 0.345 0.785 ; 
            RECT 0.175 0.615 0.345 1.125 ; 
            RECT 0.175 0.615 0.555 0.785 ; 
            RECT 0.175 0.955 0.345 1.125 ; 
            RECT 0.175 0.955 0.345 1.705 ; 
            RECT 0.175 1.535 0.345 1.705 ; 
            RECT 0.175 1.535 0.345 2.045 ; 
            RECT 0.175 1.875 0.345 2.045 ; 
            RECT 0.175 1.875 0.345 2.385 ; 
            RECT 0.175 2.215 0.345 2.385 ; 
            RECT 0.175 2.385 0.345 2.465 ; 
            RECT 0.385 0.615 0.555 0.785 ; 
            RECT 0.385 0.615 0.765 0.785 ; 
            RECT 0.595 0.615 0.765 0.785 ; 
            RECT 0.595 0.615 0.975 0.785 ; 
            RECT 0.805 0.615 0.975 0.785 ; 
            RECT 0.805 0.615 1.185 0.785 ; 
            RECT 1.015 0.615 1.185 0.785 ; 
            RECT 1.015 0.615 1.705 0.785 ; 
            RECT 1.535 0.275 1.705 0.445 ; 
            RECT 1.535 0.275 1.705 0.785 ; 
            RECT 1.535 0.275 1.915 0.445 ; 
            RECT 1.535 0.615 1.705 0.785 ; 
            RECT 1.745 0.275 1.915 0.445 ; 
            RECT 1.745 0.275 2.125 0.445 ; 
            RECT 1.955 0.275 2.125 0.445 ; 
            RECT 1.955 0.275 2.335 0.445 ; 
            RECT 2.165 0.275 2.335 0.445 ; 
            RECT 2.165 0.275 2.545 0.445 ; 
            RECT 2.375 0.275 2.545 0.445 ; 
            RECT 2.375 0.275 3.065 0.445 ; 
            RECT 2.895 0.275 3.065 0.445 ; 
            RECT 2.895 0.275 3.065 0.785 ; 
            RECT 2.895 0.615 3.065 0.785 ; 
            RECT 2.895 0.615 3.065 1.125 ; 
            RECT 2.895 0.955 3.065 1.125 ; 
            RECT 2.895 0.995 3.145 1.325 ; 
            RECT 0.000 -0.085 3.680 0.085 ; 
            RECT 0.085 -0.085 0.345 0.085 ; 
            RECT 0.175 -0.085 0.555 0.085 ; 
            RECT 0.385 -0.085 0.765 0.085 ; 
            RECT 0.515 0.275 0.595 0.445 ; 
            RECT 0.595 -0.085 0.765 0.445 ; 
            RECT 0.595 -0.085 0.975 0.085 ; 
            RECT 0.595 0.275 0.765 0.445 ; 
            RECT 0.765 0.275 0.845 0.445 ; 
            RECT 0.805 -0.085 1.185 0.085 ; 
            RECT 1.015 -0.085 1.705 0.085 ; 
            RECT 1.535 -0.085 1.915 0.085 ; 
            RECT 1.745 -0.085 2.125 0.085 ; 
            RECT 1.955 -0.085 2.335 0.085 ; 
            RECT 2.165 -0.085 2.545 0.085 ; 
            RECT 2.375 -0.085 3.065 0.085 ; 
            RECT 2.895 -0.085 3.275 0.085 ; 
            RECT 3.105 -0.085 3.485 0.085 ; 
            RECT 3.315 -0.085 3.485 0.445 ; 
            RECT 3.315 -0.085 3.595 0.085 ; 
            RECT 3.315 0.275 3.485 0.445 ; 
            RECT 3.315 0.275 3.485 0.785 ; 
            RECT 3.315 0.615 3.485 0.785 ; 
            RECT 3.315 0.785 3.485 0.865 ; 
            RECT 0.000 2.635 3.680 2.805 ; 
            RECT 0.085 2.635 0.345 2.805 ; 
            RECT 0.175 2.635 0.555 2.805 ; 
            RECT 0.385 2.635 0.765 2.805 ; 
            RECT 0.595 1.455 0.765 1.535 ; 
            RECT 0.595 1.535 0.765 1.705 ; 
            RECT 0.595 1.535 0.765 2.045 ; 
            RECT 0.595 1.875 0.765 2.045 ; 
            RECT 0.595 1.875 0.765 2.385 ; 
            RECT 0.595 2.215 0.765 2.385 ; 
            RECT 0.595 2.215 0.765 2.805 ; 
            RECT 0.595 2.635 0.975 2.805 ; 
            RECT 0.805 2.635 1.185 2.805 ; 
            RECT 1.015 2.635 1.705 2.805 ; 
            RECT 1.535 2.635 1.915 2.805 ; 
            RECT 1.745 2.635 2.125 2.805 ; 
            RECT 1.955 2.635 2.335 2.805 ; 
            RECT 2.165 2.635 2.545 2.805 ; 
            RECT 2.375 2.635 3.065 2.805 ; 
            RECT 2.895 2.635 3.275 2.805 ; 
            RECT 3.105 2.635 3.485 2.805 ; 
            RECT 3.315 1.795 3.485 1.875 ; 
            RECT 3.315 1.875 3.485 2.045 ; 
            RECT 3.315 1.875 3.485 2.385 ; 
            RECT 3.315 2.215 3.485 2.385 ; 
            RECT 3.315 2.215 3.485 2.805 ; 
            RECT 3.315 2.635 3.595 2.805 ; 
            RECT 1.455 1.875 1.535 2.045 ; 
            RECT 1.535 1.875 1.705 2.045 ; 
            RECT 1.535 1.875 1.915 2.045 ; 
            RECT 1.745 1.875 1.915 2.045 ; 
            RECT 1.745 1.875 2.125 2.045 ; 
            RECT 1.955 1.875 2.125 2.045 ; 
            RECT 1.955 1.875 2.335 2.045 ; 
            RECT 2.165 1.875 2.335 2.045 ; 
            RECT 2.165 1.875 2.545 2.045 ; 
            RECT 2.375 1.875 2.545 2.045 ; 
            RECT 2.375 1.875 3.065 2.045 ; 
            RECT 2.895 1.875 3.065 2.045 ; 
            RECT 2.895 1.875 3.065 2.385 ; 
            RECT 2.895 2.215 3.065 2.385 ; 
            RECT 2.895 2.385 3.065 2.465 ; 
            RECT 3.065 1.875 3.145 2.045 ; 
            RECT 1.015 1.795 1.185 1.875 ; 
            RECT 1.015 1.875 1.185 2.045 ; 
            RECT 1.015 1.875 1.185 2.385 ; 
            RECT 1.015 2.215 1.185 2.385 ; 
            RECT 1.015 2.215 1.705 2.385 ; 
            RECT 1.015 2.385 1.185 2.465 ; 
            RECT 1.535 2.215 1.705 2.385 ; 
            RECT 1.535 2.215 1.915 2.385 ; 
            RECT 1.745 2.215 1.915 2.385 ; 
            RECT 1.745 2.215 2.125 2.385 ; 
            RECT 1.955 2.215 2.125 2.385 ; 
            RECT 1.955 2.215 2.335 2.385 ; 
            RECT 2.165 2.215 2.335 2.385 ; 
            RECT 2.165 2.215 2.545 2.385 ; 
            RECT 2.375 2.215 2.545 2.385 ; 
            RECT 2.545 2.215 2.625 2.385 ; 
    END 
END re_mux2i_1 
END LIBRARY 

