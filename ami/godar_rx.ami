(godar_rx
    (Description "GODAR 2 GBd PAM4 receiver: CTLE, DC compression and slicer sampling function from block simulations")
    (Reserved_Parameters
        (AMI_Version           (Usage Info) (Type String)  (Value "7.0"))
        (Init_Returns_Impulse  (Usage Info) (Type Boolean) (Value True))
        (GetWave_Exists        (Usage Info) (Type Boolean) (Value True))
        (Ignore_Bits           (Usage Info) (Type Integer) (Value 128)
            (Description "PRBS7 symbols before the slicer-input waveform and the tracked levels have settled"))
        (Modulation            (Usage Info) (Type String)  (Value "PAM4"))
    )
    (Model_Specific
        (boost                 (Usage In)   (Type Integer) (Range 6 0 15)
            (Description "CTLE boost code"))
        (data_file             (Usage In)   (Type String)  (Value "ami/data/tt_27C_1v80.txt")
            (Description "Corner data written by godar/ami.py, relative to the simulation's working folder"))
        (clock_phase           (Usage In)   (Type Float)   (Range 1867.4 0.0 1000000.0)
            (Description "Phase-0 slicer clock crossing of the first symbol, ps after the start of its leading edge at the transmitter"))
        (noise                 (Usage In)   (Type Boolean) (Value False)
            (Description "Slicer noise of the data file added to the model's own decisions"))
    )
)
