module tb_sequencer;
    initial begin
        $display("sequencer_sim end")
    end
endmodule
