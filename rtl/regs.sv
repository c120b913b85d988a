// APB-style register block, no wait states, at the reference clock.
module regs (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [3:0]  paddr,
    input  logic [15:0] pwdata,
    output logic [15:0] prdata,
    output logic        pslverr,
    // to the core
    output logic        ovr_band,
    output logic        ovr_icode,
    output logic        ovr_k,
    output logic        hold_wide,
    output logic        restart,
    output logic [5:0]  band_ovr,
    output logic [11:0] icode_ovr,
    output logic [4:0]  k_ovr,
    output logic [3:0]  log2m,
    // from the core
    input  logic [3:0]  state,
    input  logic        lock,
    input  logic        cal_done,
    input  logic        cal_fail,
    input  logic        at_low,
    input  logic        at_high,
    input  logic        gear,
    input  logic [5:0]  band,
    input  logic [4:0]  k,
    input  logic [11:0] icode,
    input  logic [12:0] trim_n1,
    input  logic [12:0] trim_n2
);

    localparam logic [3:0] A_CTRL = 4'h0, A_BAND = 4'h1, A_ICODE = 4'h2, A_K = 4'h3,
                           A_LOG2M = 4'h4, A_STATUS = 4'h8, A_BAND_RD = 4'h9, A_K_RD = 4'hA,
                           A_ICODE_RD = 4'hB, A_N1 = 4'hC, A_N2 = 4'hD;

    logic [3:0] ctrl_q;
    logic [15:0] rdata;
    logic       access, known, read_only, in_range, wr_ok;
    logic       z4, z5, z6, z12, k_ok, m_ok;      // value checks of pwdata

    // ---------------------------------------------------------------- value checks and decode
    // a value out of range is refused whole (pslverr, the register keeps its value)
    assign z4   = (pwdata[15:4] == 12'd0);
    assign z5   = (pwdata[15:5] == 11'd0);
    assign z6   = (pwdata[15:6] == 10'd0);
    assign z12  = (pwdata[15:12] == 4'd0);
    assign k_ok = z5 && (pwdata[4:0] != 5'd0);
    assign m_ok = z4 && (pwdata[3:0] >= 4'd6) && (pwdata[3:0] <= 4'd12);

    assign access = psel && penable;

    always_comb begin
        known     = 1'b1;
        read_only = 1'b0;
        in_range  = 1'b1;
        rdata     = '0;
        case (paddr)
            A_CTRL:     begin rdata = {12'd0, ctrl_q};    in_range = z5;   end
            A_BAND:     begin rdata = {10'd0, band_ovr};  in_range = z6;   end
            A_ICODE:    begin rdata = {4'd0, icode_ovr};  in_range = z12;  end
            A_K:        begin rdata = {11'd0, k_ovr};     in_range = k_ok; end
            A_LOG2M:    begin rdata = {12'd0, log2m};     in_range = m_ok; end
            A_STATUS:   begin rdata = {6'd0, gear, at_high, at_low, cal_fail, cal_done, lock,
                                       state};
                              read_only = 1'b1; end
            A_BAND_RD:  begin rdata = {10'd0, band};      read_only = 1'b1; end
            A_K_RD:     begin rdata = {11'd0, k};         read_only = 1'b1; end
            A_ICODE_RD: begin rdata = {4'd0, icode};      read_only = 1'b1; end
            A_N1:       begin rdata = {3'd0, trim_n1};    read_only = 1'b1; end
            A_N2:       begin rdata = {3'd0, trim_n2};    read_only = 1'b1; end
            default:    known = 1'b0;
        endcase
    end

    assign pslverr = access && (!known || (pwrite && (read_only || !in_range)));
    assign wr_ok   = access && pwrite && known && !read_only && in_range;

    // ---------------------------------------------------------------- registers
    // the read data is registered at every edge: a read returns what its address held at the
    // edge that ends the setup phase, and prdata leaves a flop (the port's timing)
    // restart (CTRL[4]) is a one-cycle pulse to the core; it reads 0
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            prdata    <= '0;
            ctrl_q    <= '0;
            band_ovr  <= 6'd32;
            icode_ovr <= 12'd2048;
            k_ovr     <= 5'd5;
            log2m     <= 4'd9;
            restart   <= 1'b0;
        end else begin
            prdata  <= rdata;
            restart <= wr_ok && (paddr == A_CTRL) && pwdata[4];
            if (wr_ok) begin
                case (paddr)
                    A_CTRL:  ctrl_q    <= pwdata[3:0];
                    A_BAND:  band_ovr  <= pwdata[5:0];
                    A_ICODE: icode_ovr <= pwdata[11:0];
                    A_K:     k_ovr     <= pwdata[4:0];
                    A_LOG2M: log2m     <= pwdata[3:0];
                    default: ;
                endcase
            end
        end
    end

    assign ovr_band  = ctrl_q[0];
    assign ovr_icode = ctrl_q[1];
    assign ovr_k     = ctrl_q[2];
    assign hold_wide = ctrl_q[3];

endmodule
