// ------------------------------------------------------------------------------
// typ_sequence.svh : code pairs of the typical-corner testbench
// ------------------------------------------------------------------------------

// (63,0) is the phase reference; the last code is held one more symbol to close its window
localparam int SEQUENCE_LENGTH = 5;

function automatic logic [13:0] sequence_code(input int step);
    case (step)
        0:       return pair( 63,   0);
        1:       return pair(  0,  63);
        2:       return pair( 31,  31);
        default: return pair(-20,  17);
    endcase
endfunction
