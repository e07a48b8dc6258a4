`timescale 1ns / 1ps
`default_nettype none

module allcells_tb;
    reg WE = 0, PWE = 0, PS = 0, CWE = 0, LG = 0;
    reg [1:0] WA = 0, WD = 0, RA = 0, SK = 0, SM = 0;
    reg [5:0] LD = 0;
    wire [1:0] RD, PD;
    wire [3:0] MATCH;
    wire [5:0] LQ;
    reg reading = 0;
    reg [1:0] stored [0:3];
    integer errors = 0, reads = 0, searches = 0, latches = 0, pass, word, key, mask;

    allcells dut (.WE(WE), .WA0(WA[0]), .WA1(WA[1]), .WD0(WD[0]), .WD1(WD[1]), .RA0(RA[0]), .RA1(RA[1]),
                  .PWE(PWE), .PS(PS), .CWE(CWE), .SK0(SK[0]), .SK1(SK[1]), .SM0(SM[0]), .SM1(SM[1]),
                  .LG(LG), .LD0(LD[0]), .LD1(LD[1]), .LD2(LD[2]), .LD3(LD[3]), .LD4(LD[4]), .LD5(LD[5]),
                  .RD0(RD[0]), .RD1(RD[1]), .PD0(PD[0]), .PD1(PD[1]),
                  .MATCH0(MATCH[0]), .MATCH1(MATCH[1]), .MATCH2(MATCH[2]), .MATCH3(MATCH[3]),
                  .LQ0(LQ[0]), .LQ1(LQ[1]), .LQ2(LQ[2]), .LQ3(LQ[3]), .LQ4(LQ[4]), .LQ5(LQ[5]));

    // bitlines while any read is open
    always @(reading or dut.rbl0 or dut.rbl1 or dut.pbl0 or dut.pbl1)
        if (reading && ^{dut.rbl0, dut.rbl1, dut.pbl0, dut.pbl1} === 1'bx) begin
            errors = errors + 1;
            $display("%0d ns: bitlines rbl1..0 %b%b, pbl1..0 %b%b during a read", $time, dut.rbl1, dut.rbl0, dut.pbl1, dut.pbl0);
        end

    task write_word(input [1:0] word, input [1:0] data);
        begin
            WA = word;
            WD = data;
            #10 WE = 1;
            #20 WE = 0;
            #10;
        end
    endtask

    task write_port(input [1:0] data);
        begin
            WD = data;
            #10 PWE = 1;
            #20 PWE = 0;
            #10;
        end
    endtask

    task write_cam(input [1:0] word, input [1:0] data);
        begin
            WA = word;
            WD = data;
            #10 CWE = 1;
            #20 CWE = 0;
            #10 stored[word] = data;
        end
    endtask

    // CAM contents at each step: each bit of two words differs at some step, and no word holds the file's
    // word while the file is read
    function [1:0] cam_word(input [1:0] step, input [1:0] word);
        cam_word = (step[1] ? {~word[0], word[1]} : word + 2'd1) ^ {2{step[0]}};
    endfunction

    task search_all;
        for (mask = 0; mask < 4; mask = mask + 1)
            for (key = 0; key < 4; key = key + 1)
                search(key, mask);
    endtask

    // a word matches where every unmasked bit equals the key
    task search(input [1:0] key, input [1:0] mask);
        reg [3:0] wanted;
        integer word;
        begin
            SK = key;
            SM = mask;
            for (word = 0; word < 4; word = word + 1)
                wanted[word] = ((stored[word] ^ key) & ~mask) == 2'b00;
            #10 searches = searches + 1;
            if (MATCH !== wanted) begin
                errors = errors + 1;
                $display("%0d ns: key %b mask %b matched %b, expected %b", $time, key, mask, MATCH, wanted);
            end
        end
    endtask

    task check_read(input [8*16-1:0] what, input [1:0] got, input [1:0] wanted);
        begin
            reads = reads + 1;
            if (got !== wanted) begin
                errors = errors + 1;
                $display("%0d ns: %0s read %b, expected %b", $time, what, got, wanted);
            end
        end
    endtask

    task read_word(input [1:0] word, input [1:0] wanted);
        begin
            RA = word;
            #10 reading = 1;
            #20 check_read("file word", RD, wanted);
            reading = 0;
        end
    endtask

    task read_port(input port, input [1:0] wanted);
        begin
            PS = port;
            #10 reading = 1;
            #20 check_read("two-read port", PD, wanted);
            reading = 0;
        end
    endtask

    task check_latches(input [5:0] wanted);
        begin
            latches = latches + 1;
            if (LQ !== wanted) begin
                errors = errors + 1;
                $display("%0d ns: latches %b, expected %b", $time, LQ, wanted);
            end
        end
    endtask

    // each pass stores the other level in every bit of the file, and the CAM takes two steps a pass
    initial begin
        for (pass = 0; pass < 2; pass = pass + 1) begin
            write_word(0, pass ? 2'b11 : 2'b00);
            write_word(1, pass ? 2'b10 : 2'b01);
            write_word(2, pass ? 2'b01 : 2'b10);
            write_word(3, pass ? 2'b00 : 2'b11);
            write_port(pass ? 2'b10 : 2'b01);
            for (word = 0; word < 4; word = word + 1)
                write_cam(word, cam_word(2 * pass, word));
            read_word(0, pass ? 2'b11 : 2'b00);
            read_word(1, pass ? 2'b10 : 2'b01);
            read_word(2, pass ? 2'b01 : 2'b10);
            read_word(3, pass ? 2'b00 : 2'b11);
            read_port(0, pass ? 2'b10 : 2'b01);
            read_port(1, pass ? 2'b10 : 2'b01);

            // every key with every mask: exact matches, a mismatch in either bit or both, masked bits, all masked
            search_all;
            for (word = 0; word < 4; word = word + 1)
                write_cam(word, cam_word(2 * pass + 1, word));
            search_all;
        end

        // latches: transparent while LG is high, holding while it is low
        LD = 6'b101010;
        #10 LG = 1;
        #10 check_latches(6'b101010);
        LD = 6'b010101;
        #10 check_latches(6'b010101);
        LG = 0;
        #10 LD = 6'b101010;
        #10 check_latches(6'b010101);
        LG = 1;
        #10 check_latches(6'b101010);
        LG = 0;
        #10 LD = 6'b010101;
        #10 check_latches(6'b101010);

        $display("reads %0d, searches %0d, latch checks %0d, errors %0d", reads, searches, latches, errors);
        $display("RESULT %s", errors == 0 ? "PASS" : "FAIL");
        $finish;
    end
endmodule

`default_nettype wire
