# =============================================================================
# crest.mk                            channel and model against crest factor
# =============================================================================

CREST_OUT     := build/records/crest
CREST_CORNERS := tt,ss_cold,ff_hot

.PHONY: crest

# The bench and the model bench run in folders of their own, because signoff
# sim empties its folder first.
crest: all
	signoff sim -j 3 --out $(CREST_OUT)/bench $(RECORDS) crest --corner $(CREST_CORNERS)
	signoff sim -j 3 --out $(CREST_OUT)/model $(RECORDS) model --corner $(CREST_CORNERS)
	$(PYTHON) models/crest.py --bench $(CREST_OUT)/bench/spec/crest \
	  --model $(CREST_OUT)/model/spec/model --out $(CREST_OUT)
