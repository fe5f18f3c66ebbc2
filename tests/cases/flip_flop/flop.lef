# Made-up flip-flop for the cell list tests: the size gives its area.
MACRO made_up_dff
  SIZE 12.5 BY 3.78 ;
END made_up_dff
