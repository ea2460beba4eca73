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
        PORT 
            LAYER li1 ;
                RECT 0.915 1.000 1.085 1.330 ; 
                RECT 0.915 1.080 1.085 1.250 ; 
                RECT 0.915 1.080 1.085 1.700 ; 
                RECT 0.915 1.445 1.235 1.700 ; 
                RECT 0.915 1.530 1.085 1.700 ; 
        END 
    END A0 
    PIN A1 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER li1 ;
                RECT 2.275 1.000 2.445 1.330 ; 
                RECT 2.275 1.080 2.445 1.250 ; 
                RECT 2.275 1.080 2.615 1.275 ; 
        END 
    END A1 
    PIN S 
        DIRECTION INPUT ; 
        USE SIGNAL ; 
        PORT 
            LAYER li1 ;
                RECT 0.435 1.000 0.605 1.330 ; 
                RECT 0.435 1.080 0.605 1.250 ; 
                RECT 0.435 1.080 0.605 1.700 ; 
                RECT 0.435 1.530 0.605 1.700 ; 
                RECT 0.435 1.530 0.605 2.040 ; 
                RECT 0.435 1.870 0.605 2.040 ; 
                RECT 0.435 1.870 0.845 2.040 ; 
                RECT 0.675 1.870 0.845 2.040 ; 
                RECT 0.675 1.870 0.845 2.380 ; 
                RECT 0.675 2.210 0.845 2.380 ; 
                RECT 0.675 2.210 1.085 2.380 ; 
                RECT 0.915 2.210 1.085 2.380 ; 
                RECT 0.915 2.210 1.425 2.380 ; 
                RECT 1.255 2.210 1.425 2.380 ; 
                RECT 1.255 2.210 1.765 2.380 ; 
                RECT 1.595 2.210 1.765 2.380 ; 
                RECT 1.595 2.210 2.105 2.380 ; 
                RECT 1.935 1.870 2.105 2.040 ; 
                RECT 1.935 1.870 2.105 2.380 ; 
                RECT 1.935 1.870 2.445 2.040 ; 
                RECT 1.935 2.210 2.105 2.380 ; 
                RECT 2.275 1.530 2.445 1.700 ; 
                RECT 2.275 1.530 2.445 2.040 ; 
                RECT 2.275 1.530 2.785 1.700 ; 
                RECT 2.275 1.870 2.445 2.040 ; 
                RECT 2.615 1.530 2.785 1.700 ; 
                RECT 2.615 1.530 3.125 1.700 ; 
                RECT 2.905 1.445 3.125 1.700 ; 
                RECT 2.955 1.000 3.125 1.330 ; 
                RECT 2.955 1.080 3.125 1.250 ; 
                RECT 2.955 1.080 3.125 1.700 ; 
                RECT 2.955 1.530 3.125 1.700 ; 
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
        PORT 
            LAYER li1 ;
                RECT 1.175 1.870 1.255 2.040 ; 
                RECT 1.255 1.870 1.425 2.040 ; 
                RECT 1.255 1.870 1.765 2.040 ; 
                RECT 1.525 1.785 1.765 2.040 ; 
                RECT 1.595 1.530 1.765 1.700 ; 
                RECT 1.595 1.530 1.765 2.040 ; 
                RECT 1.595 1.530 2.105 1.700 ; 
                RECT 1.595 1.870 1.765 2.040 ; 
                RECT 1.855 0.615 1.935 0.785 ; 
                RECT 1.935 0.615 2.105 0.785 ; 
                RECT 1.935 0.615 2.105 1.250 ; 
                RECT 1.935 1.080 2.105 1.250 ; 
                RECT 1.935 1.080 2.105 1.700 ; 
                RECT 1.935 1.530 2.105 1.700 ; 
                RECT 2.105 0.615 2.185 0.785 ; 
        END 
    END Y 
    OBS 
        LAYER li1 ;
            RECT 0.115 0.615 0.195 0.785 ; 
            RECT 0.195 0.615 0.365 0.785 ; 
            RECT 0.195 0.615 0.605 0.785 ; 
            RECT 0.435 0.615 0.605 0.785 ; 
            RECT 0.435 0.615 0.845 0.785 ; 
            RECT 0.675 0.615 0.845 0.785 ; 
            RECT 0.675 0.615 1.085 0.785 ; 
            RECT 0.915 0.615 1.085 0.785 ; 
            RECT 0.915 0.615 1.425 0.785 ; 
            RECT 1.255 0.275 1.425 0.445 ; 
            RECT 1.255 0.275 1.425 0.785 ; 
            RECT 1.255 0.275 1.765 0.445 ; 
            RECT 1.255 0.615 1.425 0.785 ; 
            RECT 1.255 0.615 1.425 1.250 ; 
            RECT 1.255 1.080 1.425 1.250 ; 
            RECT 1.255 1.080 1.765 1.250 ; 
            RECT 1.595 0.275 1.765 0.445 ; 
            RECT 1.595 0.275 2.105 0.445 ; 
            RECT 1.595 1.000 1.765 1.330 ; 
            RECT 1.595 1.080 1.765 1.250 ; 
            RECT 1.935 0.275 2.105 0.445 ; 
            RECT 1.935 0.275 2.445 0.445 ; 
            RECT 2.275 0.275 2.445 0.445 ; 
            RECT 2.275 0.275 2.785 0.445 ; 
            RECT 2.615 0.275 2.785 0.445 ; 
            RECT 2.615 0.275 2.785 0.785 ; 
            RECT 2.615 0.615 2.785 0.785 ; 
            RECT 2.615 0.615 3.125 0.785 ; 
            RECT 2.955 0.615 3.125 0.785 ; 
            RECT 2.955 0.615 3.365 0.785 ; 
            RECT 3.115 1.870 3.195 2.040 ; 
            RECT 3.195 0.615 3.365 0.785 ; 
            RECT 3.195 0.615 3.465 0.785 ; 
            RECT 3.195 1.870 3.365 2.040 ; 
            RECT 3.195 1.870 3.465 2.040 ; 
            RECT 3.295 0.615 3.465 0.785 ; 
            RECT 3.295 0.615 3.465 1.250 ; 
            RECT 3.295 1.080 3.465 1.250 ; 
            RECT 3.295 1.080 3.465 1.700 ; 
            RECT 3.295 1.530 3.465 1.700 ; 
            RECT 3.295 1.530 3.465 2.040 ; 
            RECT 3.295 1.870 3.465 2.040 ; 
            RECT 0.000 -0.085 3.680 0.085 ; 
            RECT 0.095 -0.085 0.365 0.085 ; 
            RECT 0.195 -0.085 0.605 0.085 ; 
            RECT 0.435 -0.085 0.845 0.085 ; 
            RECT 0.595 0.275 0.675 0.445 ; 
            RECT 0.675 -0.085 0.845 0.445 ; 
            RECT 0.675 -0.085 1.085 0.085 ; 
            RECT 0.675 0.275 0.845 0.445 ; 
            RECT 0.845 0.275 0.925 0.445 ; 
            RECT 0.915 -0.085 1.425 0.085 ; 
            RECT 1.255 -0.085 1.765 0.085 ; 
            RECT 1.595 -0.085 2.105 0.085 ; 
            RECT 1.935 -0.085 2.445 0.085 ; 
            RECT 2.275 -0.085 2.785 0.085 ; 
            RECT 2.615 -0.085 3.125 0.085 ; 
            RECT 2.955 -0.085 3.365 0.085 ; 
            RECT 3.115 0.275 3.195 0.445 ; 
            RECT 3.195 -0.085 3.365 0.445 ; 
            RECT 3.195 -0.085 3.465 0.085 ; 
            RECT 3.195 0.275 3.365 0.445 ; 
            RECT 3.365 0.275 3.445 0.445 ; 
            RECT 0.000 2.635 3.680 2.805 ; 
            RECT 0.095 2.635 0.365 2.805 ; 
            RECT 0.115 2.210 0.195 2.380 ; 
            RECT 0.195 2.210 0.365 2.380 ; 
            RECT 0.195 2.210 0.365 2.805 ; 
            RECT 0.195 2.635 0.605 2.805 ; 
            RECT 0.365 2.210 0.445 2.380 ; 
            RECT 0.435 2.635 0.845 2.805 ; 
            RECT 0.675 2.635 1.085 2.805 ; 
            RECT 0.915 2.635 1.425 2.805 ; 
            RECT 1.255 2.635 1.765 2.805 ; 
            RECT 1.595 2.635 2.105 2.805 ; 
            RECT 1.935 2.635 2.445 2.805 ; 
            RECT 2.275 2.635 2.785 2.805 ; 
            RECT 2.615 2.130 2.785 2.210 ; 
            RECT 2.615 2.210 2.785 2.380 ; 
            RECT 2.615 2.210 2.785 2.805 ; 
            RECT 2.615 2.635 3.125 2.805 ; 
            RECT 2.955 2.635 3.365 2.805 ; 
            RECT 3.195 2.635 3.465 2.805 ; 
    END 
END re_mux2i_1 
END LIBRARY 

