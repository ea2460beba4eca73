VERSION 5.8 ; 
BUSBITCHARS "[]" ; 
DIVIDERCHAR "/" ; 
MACRO re_oai21_2
    CLASS CORE  ;
    FOREIGN re_oai21_2 0.000 0.000 ;
    ORIGIN 0.000 0.000 ;
    SIZE 3.680 BY 2.720 ;
    SYMMETRY X Y R90 ;
    SITE unithd ;
    PIN A1 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        ANTENNAGATEAREA 0.495000  ;
        PORT 
            LAYER li1 ;
                RECT 0.145 0.955 0.345 1.275 ; 
                RECT 0.175 0.955 0.345 1.125 ; 
                RECT 0.175 0.955 0.345 1.705 ; 
                RECT 0.175 0.995 0.345 1.325 ; 
                RECT 0.175 1.535 0.345 1.705 ; 
                RECT 0.175 1.535 0.555 1.705 ; 
                RECT 0.385 1.535 0.555 1.705 ; 
                RECT 0.385 1.535 0.765 1.705 ; 
                RECT 0.595 1.535 0.765 1.705 ; 
                RECT 0.595 1.535 0.975 1.705 ; 
                RECT 0.805 1.535 0.975 1.705 ; 
                RECT 0.805 1.535 1.185 1.705 ; 
                RECT 1.015 1.535 1.185 1.705 ; 
                RECT 1.015 1.535 1.395 1.705 ; 
                RECT 1.225 0.955 1.395 1.125 ; 
                RECT 1.225 0.955 1.395 1.705 ; 
                RECT 1.225 0.955 1.605 1.125 ; 
                RECT 1.225 1.535 1.395 1.705 ; 
                RECT 1.435 0.955 1.605 1.125 ; 
                RECT 1.435 0.955 1.815 1.125 ; 
                RECT 1.645 0.955 1.815 1.125 ; 
                RECT 1.645 0.995 1.815 1.325 ; 
        END 
    END A1 
    PIN A2 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        ANTENNAGATEAREA 0.495000  ;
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
        ANTENNAGATEAREA 0.495000  ;
        PORT 
            LAYER li1 ;
                RECT 2.445 0.955 2.655 1.275 ; 
                RECT 2.485 0.955 2.655 1.125 ; 
                RECT 2.545 0.995 2.715 1.325 ; 
        END 
    END B1 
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
        ANTENNADIFFAREA 0.715500  ;
        PORT 
            LAYER li1 ;
                RECT 0.935 1.875 1.015 2.045 ; 
                RECT 1.015 1.875 1.185 2.045 ; 
                RECT 1.015 1.875 1.185 2.385 ; 
                RECT 1.015 1.875 1.395 2.045 ; 
                RECT 1.015 2.215 1.185 2.385 ; 
                RECT 1.015 2.385 1.185 2.465 ; 
                RECT 1.225 1.875 1.395 2.045 ; 
                RECT 1.225 1.875 1.605 2.045 ; 
                RECT 1.435 1.875 1.605 2.045 ; 
                RECT 1.435 1.875 1.815 2.045 ; 
                RECT 1.645 1.875 1.815 2.045 ; 
                RECT 1.645 1.875 2.025 2.045 ; 
                RECT 1.855 1.875 2.025 2.045 ; 
                RECT 1.855 1.875 2.235 2.045 ; 
                RECT 2.065 1.875 2.235 2.045 ; 
                RECT 2.065 1.875 2.445 2.045 ; 
                RECT 2.195 0.275 2.275 0.445 ; 
                RECT 2.195 1.535 2.275 1.705 ; 
                RECT 2.275 0.275 2.445 0.445 ; 
                RECT 2.275 0.275 2.655 0.445 ; 
                RECT 2.275 1.535 2.445 1.705 ; 
                RECT 2.275 1.535 2.445 2.045 ; 
                RECT 2.275 1.535 2.655 1.705 ; 
                RECT 2.275 1.875 2.445 2.045 ; 
                RECT 2.275 1.875 2.445 2.385 ; 
                RECT 2.275 2.215 2.445 2.385 ; 
                RECT 2.275 2.385 2.445 2.465 ; 
                RECT 2.485 0.275 2.655 0.445 ; 
                RECT 2.485 0.275 2.865 0.445 ; 
                RECT 2.485 1.535 2.655 1.705 ; 
                RECT 2.485 1.535 2.865 1.705 ; 
                RECT 2.695 0.275 2.865 0.445 ; 
                RECT 2.695 0.275 3.595 0.445 ; 
                RECT 2.695 1.535 2.865 1.705 ; 
                RECT 2.695 1.535 3.595 1.705 ; 
                RECT 3.365 0.275 3.595 0.595 ; 
                RECT 3.425 0.275 3.595 0.445 ; 
                RECT 3.425 0.275 3.595 0.785 ; 
                RECT 3.425 0.615 3.595 0.785 ; 
                RECT 3.425 0.615 3.595 1.125 ; 
                RECT 3.425 0.955 3.595 1.125 ; 
                RECT 3.425 0.955 3.595 1.705 ; 
                RECT 3.425 1.535 3.595 1.705 ; 
        END 
    END Y 
    OBS 
        LAYER li1 ;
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
            RECT 1.015 -0.085 1.395 0.085 ; 
            RECT 1.225 -0.085 1.605 0.085 ; 
            RECT 1.355 0.275 1.435 0.445 ; 
            RECT 1.435 -0.085 1.605 0.445 ; 
            RECT 1.435 -0.085 1.815 0.085 ; 
            RECT 1.435 0.275 1.605 0.445 ; 
            RECT 1.605 0.275 1.685 0.445 ; 
            RECT 1.645 -0.085 2.025 0.085 ; 
            RECT 1.855 -0.085 2.235 0.085 ; 
            RECT 2.065 -0.085 2.445 0.085 ; 
            RECT 2.275 -0.085 2.655 0.085 ; 
            RECT 2.485 -0.085 2.865 0.085 ; 
            RECT 2.695 -0.085 3.595 0.085 ; 
            RECT 0.000 2.635 3.680 2.805 ; 
            RECT 0.085 2.635 0.345 2.805 ; 
            RECT 0.095 1.875 0.175 2.045 ; 
            RECT 0.175 1.875 0.345 2.045 ; 
            RECT 0.175 1.875 0.345 2.385 ; 
            RECT 0.175 2.215 0.345 2.385 ; 
            RECT 0.175 2.215 0.345 2.805 ; 
            RECT 0.175 2.635 0.555 2.805 ; 
            RECT 0.345 1.875 0.425 2.045 ; 
            RECT 0.385 2.635 0.765 2.805 ; 
            RECT 0.595 2.635 0.975 2.805 ; 
            RECT 0.805 2.635 1.185 2.805 ; 
            RECT 1.015 2.635 1.395 2.805 ; 
            RECT 1.225 2.635 1.605 2.805 ; 
            RECT 1.435 2.635 1.815 2.805 ; 
            RECT 1.645 2.635 2.025 2.805 ; 
            RECT 1.775 2.215 1.855 2.385 ; 
            RECT 1.855 2.215 2.025 2.385 ; 
            RECT 1.855 2.215 2.025 2.805 ; 
            RECT 1.855 2.635 2.235 2.805 ; 
            RECT 2.025 2.215 2.105 2.385 ; 
            RECT 2.065 2.635 2.445 2.805 ; 
            RECT 2.275 2.635 2.655 2.805 ; 
            RECT 2.485 2.635 2.865 2.805 ; 
            RECT 2.615 1.875 2.695 2.045 ; 
            RECT 2.695 1.875 2.865 2.045 ; 
            RECT 2.695 1.875 2.865 2.385 ; 
            RECT 2.695 2.215 2.865 2.385 ; 
            RECT 2.695 2.215 2.865 2.805 ; 
            RECT 2.695 2.635 3.595 2.805 ; 
            RECT 2.865 1.875 2.945 2.045 ; 
            RECT 0.095 0.615 0.175 0.785 ; 
            RECT 0.175 0.615 0.345 0.785 ; 
            RECT 0.175 0.615 0.555 0.785 ; 
            RECT 0.385 0.615 0.555 0.785 ; 
            RECT 0.385 0.615 0.765 0.785 ; 
            RECT 0.595 0.615 0.765 0.785 ; 
            RECT 0.595 0.615 0.975 0.785 ; 
            RECT 0.805 0.615 0.975 0.785 ; 
            RECT 0.805 0.615 1.185 0.785 ; 
            RECT 1.015 0.615 1.185 0.785 ; 
            RECT 1.015 0.615 1.395 0.785 ; 
            RECT 1.225 0.615 1.395 0.785 ; 
            RECT 1.225 0.615 1.605 0.785 ; 
            RECT 1.435 0.615 1.605 0.785 ; 
            RECT 1.435 0.615 1.815 0.785 ; 
            RECT 1.645 0.615 1.815 0.785 ; 
            RECT 1.645 0.615 2.025 0.785 ; 
            RECT 1.855 0.615 2.025 0.785 ; 
            RECT 1.855 0.615 2.235 0.785 ; 
            RECT 2.065 0.615 2.235 0.785 ; 
            RECT 2.065 0.615 2.445 0.785 ; 
            RECT 2.275 0.615 2.445 0.785 ; 
            RECT 2.275 0.615 2.655 0.785 ; 
            RECT 2.485 0.615 2.655 0.785 ; 
            RECT 2.485 0.615 2.865 0.785 ; 
            RECT 2.695 0.615 2.865 0.785 ; 
            RECT 2.865 0.615 2.945 0.785 ; 
    END 
END re_oai21_2 
END LIBRARY 

