# Reset test blind to an unknown pclk count

The pclk-domain Gray count and the first synchroniser stage are reset asynchronously, so no
unknown count can reach the reference domain. A trial with the count reset on pclk only still
gave no unknown output in the reset test. pclk has no edges while reset and hold are
asserted, so that count stays unknown, but the band search and lock detector choose their
else branches on an unknown count and no pin showed it.

The reset test now checks the count handed to the reference domain beside the pins, and runs
four orders of reset and pclk (pclk still until reset is released, unknown until hold is
released, running throughout, and reset released on a rising edge of both clocks). The same
trial now gives 5 unknown bits in each of the first two orders and none in the other two. It
is kept as the planted fault pclk_count_reset_on_pclk.
